use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use super::chain::{self, Chain};
use crate::char::bench::RAMP_START;
use crate::char::cell::{subckt_ports, KitFiles};
use crate::char::corner::{self, Corner};
use crate::char::deck::{self, number};
use crate::char::grid::same_slew;
use crate::char::measure::{Edge, Thresholds};
use crate::liberty::view::Library;
use crate::sigma::mc::Variation;
use crate::spice::{self, Job, Simulator};

pub const CHAIN: &str = include_str!("../../decks/chain.sp");
pub const CHAIN_POINT: &str = include_str!("../../decks/chain_point.sp");
pub const TIMED_PATH_TCL: &str = include_str!("../../sta/timed_path.tcl");

// OpenSTA's path delay must lie within this share of ngspice's.
pub const PATH_BOUND: f64 = 0.10;
// Halving the step must move the path delay by less than this.
pub const STEP_BOUND: f64 = 0.2e-12;
pub const STEP: f64 = 1e-12;
// ngspice's default reltol of 1e-3 moves the delay of a chain of six stages by up to 0.24 ps,
// either way, from one step to the next, which the step test would take for a step error.
// The timed paths therefore run at 1e-4.
pub const RELTOL: f64 = 1e-4;

pub struct Options {
    pub library: PathBuf,
    pub corner: String,
    pub chains: Vec<PathBuf>,
    pub report: PathBuf,
    pub build: PathBuf,
    pub workers: Option<usize>,
    // a second library, such as the kit's own, timed on the same chains and slews and not judged
    pub kit_library: Option<PathBuf>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub chain: String,
    pub slew: f64,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub sta: f64,
    pub spice: f64,
    pub spice_half_step: f64,
    pub kit: Option<f64>,
}

impl Row {
    pub fn error(&self) -> f64 {
        (self.sta - self.spice) / self.spice
    }

    pub fn step_change(&self) -> f64 {
        (self.spice - self.spice_half_step).abs()
    }

    pub fn kit_error(&self) -> Option<f64> {
        self.kit.map(|kit| (kit - self.spice) / self.spice)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub worst: usize,
    pub worst_step: usize,
    pub passed: bool,
}

pub fn judge(rows: &[Row]) -> Result<Verdict, String> {
    if rows.is_empty() {
        return Err("no path was timed".to_string());
    }
    for row in rows {
        if !(row.sta.is_finite() && row.spice.is_finite() && row.spice_half_step.is_finite())
            || row.spice <= 0.0
        {
            return Err(format!(
                "{} {} input at {} s has no usable delay (OpenSTA {}, ngspice {})",
                row.chain,
                row.input_edge.word(),
                row.slew,
                row.sta,
                row.spice
            ));
        }
    }
    let largest = |key: &dyn Fn(&Row) -> f64| {
        (0..rows.len())
            .max_by(|a, b| key(&rows[*a]).total_cmp(&key(&rows[*b])))
            .expect("rows are not empty")
    };
    let worst = largest(&|row| row.error().abs());
    let worst_step = largest(&|row| row.step_change());
    Ok(Verdict {
        worst,
        worst_step,
        passed: rows[worst].error().abs() <= PATH_BOUND
            && rows[worst_step].step_change() < STEP_BOUND,
    })
}

// lines "arrival SLEW FROM TO VALUE", in the library's units
pub fn parse_arrivals(text: &str) -> Result<BTreeMap<(String, Edge, Edge), f64>, String> {
    let edge = |word: &str| match word {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        _ => Err(format!("{word} is not rise or fall")),
    };
    let mut arrivals = BTreeMap::new();
    for line in text.lines().filter(|line| line.starts_with("arrival")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, slew, from, to, value] = words[..] else {
            return Err(format!("OpenSTA printed an unreadable line: {line}"));
        };
        let value: f64 = value
            .parse()
            .ok()
            .filter(|value: &f64| value.is_finite())
            .ok_or_else(|| format!("OpenSTA printed an unreadable arrival: {line}"))?;
        let key = (slew.to_string(), edge(from)?, edge(to)?);
        if arrivals.insert(key, value).is_some() {
            return Err(format!("OpenSTA printed an arrival twice: {line}"));
        }
    }
    Ok(arrivals)
}

// from the input's crossing to the output's last crossing, both printed by the deck
pub fn path_delay(values: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    let get = |suffix: &str| {
        values
            .get(&format!("{name}_{suffix}"))
            .copied()
            .filter(|value| value.is_finite())
            .ok_or_else(|| format!("ngspice gave no {name}_{suffix}"))
    };
    let (input, output) = (get("tin")?, get("tout")?);
    if output <= input {
        return Err(format!(
            "the output of {name} crossed at {output:e} s, before the input at {input:e} s"
        ));
    }
    Ok(output - input)
}

pub fn read_library(path: &Path) -> Result<Library, String> {
    let file = path.display().to_string();
    let document = crate::liberty::read(path).map_err(|error| error.to_string())?;
    crate::liberty::library(&document, &file).map_err(|error| error.to_string())
}

pub fn slews(library: &Library) -> Result<Vec<f64>, String> {
    let template = library
        .templates
        .iter()
        .find(|template| template.index_1.len() >= 3)
        .ok_or_else(|| {
            format!(
                "library {} has no template with three slews or more",
                library.name
            )
        })?;
    let index = &template.index_1;
    Ok(vec![index[0], index[index.len() - 2]])
}

// the library's two slews and those of the chain's slews line, ascending, each once
pub fn chain_slews(library_slews: &[f64], chain: &Chain) -> Vec<f64> {
    let mut slews = library_slews.to_vec();
    for slew in &chain.slews {
        if !slews.iter().any(|other| same_slew(*other, *slew)) {
            slews.push(*slew);
        }
    }
    slews.sort_by(f64::total_cmp);
    slews
}

fn sta_text(value: f64) -> String {
    format!("{value}")
}

struct Prepared {
    chain: Chain,
    inverting: Vec<bool>,
    slews: Vec<f64>,
    arrivals: Arrivals,
    kit_arrivals: Option<Arrivals>,
}

pub type Arrivals = BTreeMap<(usize, Edge, Edge), f64>;

// OpenSTA's arrival at the chain's end in seconds, by slew index and by input and output edge
pub fn sta_arrivals(
    chain: &Chain,
    library: &Library,
    library_path: &Path,
    folder: &Path,
    slews: &[f64],
) -> Result<Arrivals, String> {
    fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let netlist = folder.join(format!("{}.v", chain.name));
    fs::write(&netlist, chain::verilog(chain, library)?)
        .map_err(|error| format!("{}: {error}", netlist.display()))?;
    fs::write(folder.join("timed_path.tcl"), TIMED_PATH_TCL)
        .map_err(|error| format!("{}: {error}", folder.display()))?;

    let time = library.units.time;
    let capacitance = library.units.capacitance;
    // every net gets a load, the open outputs of loads and the input included
    let mut loads: Vec<String> = chain::nets(chain)
        .iter()
        .map(|net| format!("{} {}", net.name, sta_text(net.wire / capacitance)))
        .collect();
    for (_, output) in chain::connections(chain) {
        if output.starts_with("open_") {
            loads.push(format!("{output} 0"));
        }
    }
    let mut ties = Vec::new();
    for stage in &chain.stages {
        for (pin, value) in &stage.sides {
            ties.push(format!(
                "{} {}",
                chain::tie_port(stage, pin),
                u8::from(*value)
            ));
        }
    }
    let slew_words: Vec<String> = slews.iter().map(|slew| sta_text(slew / time)).collect();
    let absolute = fs::canonicalize(library_path)
        .map_err(|error| format!("{}: {error}", library_path.display()))?;
    let script = format!(
        "set liberty_file {{{}}}\nset netlist_file {{{}}}\nset design {}\nset slews {{{}}}\nset loads {{{}}}\nset ties {{{}}}\nsource timed_path.tcl\n",
        absolute.display(),
        netlist.file_name().unwrap().to_string_lossy(),
        chain.name,
        slew_words.join(" "),
        loads.join(" "),
        ties.join(" ")
    );
    fs::write(folder.join("run.tcl"), script)
        .map_err(|error| format!("{}: {error}", folder.display()))?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "run.tcl"])
        .current_dir(folder)
        .output()
        .map_err(|error| format!("sta cannot be started ({error}); it must be on PATH"))?;
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    fs::write(folder.join("sta.log"), &text)
        .map_err(|error| format!("{}: {error}", folder.display()))?;
    if !output.status.success() || text.contains("Warning") || text.contains("Error") {
        return Err(format!(
            "{}: OpenSTA failed or warned, see {}/sta.log",
            chain.file,
            folder.display()
        ));
    }
    let arrivals = parse_arrivals(&text).map_err(|message| format!("{}: {message}", chain.file))?;
    let mut scaled = BTreeMap::new();
    for ((slew, from, to), value) in arrivals {
        let index = slew_words
            .iter()
            .position(|word| *word == slew)
            .ok_or_else(|| {
                format!(
                    "{}: OpenSTA printed an arrival at slew {slew}, which was not asked for",
                    chain.file
                )
            })?;
        scaled.insert((index, from, to), value * time);
    }
    Ok(scaled)
}

// the chain's subckt calls and wire capacitors
pub struct Circuit {
    pub instances: String,
    pub wires: String,
}

// the kit's cell netlist, read once for the subckt ports of every chain
pub struct KitNetlist {
    text: String,
    file: String,
}

impl KitNetlist {
    pub fn read(simulator: &Simulator, corner: &Corner) -> Result<KitNetlist, String> {
        let kit = KitFiles::new(&simulator.kit, corner.kit_liberty);
        let file = kit.netlist.display().to_string();
        let text = fs::read_to_string(&kit.netlist).map_err(|error| format!("{file}: {error}"))?;
        Ok(KitNetlist { text, file })
    }

    pub fn ports(&self, cell: &str) -> Result<Vec<String>, String> {
        subckt_ports(&self.text, &self.file, cell)
    }
}

pub fn circuit(chain: &Chain, library: &Library, netlist: &KitNetlist) -> Result<Circuit, String> {
    let instances = chain::spice_instances(chain, library, &|cell| netlist.ports(cell))?;
    let wires: Vec<String> = chain::nets(chain)
        .iter()
        .filter(|net| net.wire > 0.0)
        .map(|net| format!("cwire_{0} {0} 0 {1}", net.name, number(net.wire)))
        .collect();
    Ok(Circuit {
        instances: instances.trim_end().to_string(),
        wires: wires.join("\n"),
    })
}

// one transient of the chain, measured from the input's crossing to the output's last one
pub struct Point<'a> {
    pub name: &'a str,
    pub ramp: f64,
    pub step: f64,
    pub stop: f64,
    pub vdd: f64,
    pub thresholds: &'a Thresholds,
    pub input_edge: Edge,
    pub output_edge: Edge,
    // further meas lines, such as the crossings of the nets inside the chain
    pub stage_measures: &'a str,
    // ngspice's own reltol where None
    pub reltol: Option<f64>,
}

pub fn point(point: &Point) -> Result<String, String> {
    deck::render(
        CHAIN_POINT,
        &[
            ("ramp", number(point.ramp)),
            ("step", number(point.step)),
            ("stop", number(point.stop)),
            ("name", point.name.to_string()),
            (
                "input_level",
                number(point.vdd * point.thresholds.delay_level(point.input_edge, true)),
            ),
            ("input_edge", point.input_edge.word().to_string()),
            (
                "output_level",
                number(point.vdd * point.thresholds.delay_level(point.output_edge, false)),
            ),
            ("output_edge", point.output_edge.word().to_string()),
            ("stage_measures", point.stage_measures.to_string()),
            (
                "tolerance",
                point
                    .reltol
                    .map(|reltol| format!("option reltol={}", number(reltol)))
                    .unwrap_or_default(),
            ),
        ],
    )
}

// A seed draws a sample from the corner's _mismatch or _stat section, as its variation names,
// and no seed is the nominal corner.
pub fn deck(
    chain: &Chain,
    corner: &Corner,
    seed: Option<(u64, Variation)>,
    input_edge: Edge,
    thresholds: &Thresholds,
    circuit: &Circuit,
    points: &str,
) -> Result<String, String> {
    let vdd = corner.vdd;
    let (input_start, input_end) = match input_edge {
        Edge::Rise => ("0".to_string(), number(vdd)),
        Edge::Fall => (number(vdd), "0".to_string()),
    };
    let (section, seed_option) = match seed {
        Some((seed, variation)) => (
            variation.section(corner.section),
            format!(".option seed={seed}"),
        ),
        None => (corner.section.to_string(), String::new()),
    };
    deck::render(
        CHAIN,
        &[
            ("chain", chain.name.clone()),
            ("edge", input_edge.word().to_string()),
            ("section", section),
            ("seed_option", seed_option),
            ("temperature", number(corner.temperature)),
            ("vdd", number(vdd)),
            (
                "waveform",
                thresholds.pwl(&number(RAMP_START), "tfull", &input_start, &input_end),
            ),
            ("input_start", input_start),
            ("instances", circuit.instances.clone()),
            ("wires", circuit.wires.clone()),
            ("points", points.trim_end().to_string()),
        ],
    )
}

pub struct Summary {
    pub rows: Vec<Row>,
    pub verdict: Verdict,
    // None when every deck came from the cache
    pub cpu_per_transient: Option<f64>,
}

pub fn run(options: &Options) -> Result<Summary, String> {
    let corner = corner::find(&options.corner)?;
    let library = read_library(&options.library)?;
    let library_slews = slews(&library)?;
    let kit = match &options.kit_library {
        Some(path) => Some((path, read_library(path)?)),
        None => None,
    };
    let simulator = Simulator::new(&options.build)?;
    let netlist = KitNetlist::read(&simulator, corner)?;
    let thresholds = &library.thresholds;
    let vdd = corner.vdd;

    let mut prepared = Vec::new();
    for path in &options.chains {
        let chain = chain::read(path)?;
        let inverting = chain::check(&chain, &library)?;
        let folder = options.build.join("paths").join(&chain.name);
        let slews = chain_slews(&library_slews, &chain);
        let arrivals = sta_arrivals(&chain, &library, &options.library, &folder, &slews)?;
        let kit_arrivals = match &kit {
            Some((path, kit)) => {
                chain::check(&chain, kit)?;
                Some(sta_arrivals(
                    &chain,
                    kit,
                    path,
                    &folder.join("kit"),
                    &slews,
                )?)
            }
            None => None,
        };
        prepared.push(Prepared {
            chain,
            inverting,
            slews,
            arrivals,
            kit_arrivals,
        });
    }

    let mut jobs = Vec::new();
    let mut expected = Vec::new();
    for item in &prepared {
        let circuit = circuit(&item.chain, &library, &netlist)?;
        for input_edge in [Edge::Rise, Edge::Fall] {
            let output_edge = chain::output_edge(&item.inverting, input_edge);
            let mut blocks = String::new();
            let mut names = Vec::new();
            for (slew_index, slew) in item.slews.iter().enumerate() {
                let arrival = item
                    .arrivals
                    .get(&(slew_index, input_edge, output_edge))
                    .copied()
                    .ok_or_else(|| {
                        format!(
                            "{}: OpenSTA gave no path for {} in, {} out at {slew:e} s",
                            item.chain.file,
                            input_edge.word(),
                            output_edge.word()
                        )
                    })?;
                let ramp = thresholds.ramp_time(input_edge, *slew);
                let stop = RAMP_START + ramp + 1.5 * arrival.max(0.0) + 200e-12;
                for (k, step) in [STEP, STEP / 2.0].into_iter().enumerate() {
                    let name = format!("p{}", names.len());
                    blocks.push_str(&point(&Point {
                        name: &name,
                        ramp,
                        step,
                        stop,
                        vdd,
                        thresholds,
                        input_edge,
                        output_edge,
                        stage_measures: "",
                        reltol: Some(RELTOL),
                    })?);
                    names.push((name, slew_index, k == 1));
                }
            }
            jobs.push(Job {
                label: format!("{} {}", item.chain.name, input_edge.word()),
                deck: deck(
                    &item.chain,
                    corner,
                    None,
                    input_edge,
                    thresholds,
                    &circuit,
                    &blocks,
                )?,
            });
            expected.push((item, input_edge, output_edge, names));
        }
    }

    let workers = options.workers.unwrap_or_else(spice::pool::default_workers);
    let outcomes = spice::run_all(&simulator, jobs, workers, "kelt paths", "chains");
    let mut rows = Vec::new();
    let mut cpu = 0.0;
    let mut transients = 0;
    for ((item, input_edge, output_edge, names), outcome) in expected.into_iter().zip(outcomes) {
        let outcome = outcome
            .map_err(|error| format!("{} {} input: {error}", item.chain.file, input_edge.word()))?;
        if !outcome.cached {
            cpu += outcome.cpu_seconds;
            transients += names.len();
        }
        let delay = |name: &str| {
            path_delay(&outcome.values, name).map_err(|message| {
                format!("{} {} input: {message}", item.chain.file, input_edge.word())
            })
        };
        for pair in names.chunks(2) {
            let [(full, slew_index, _), (half, _, _)] = pair else {
                return Err("a point lacks its half-step run".to_string());
            };
            let key = (*slew_index, input_edge, output_edge);
            let kit = match &item.kit_arrivals {
                Some(arrivals) => Some(arrivals.get(&key).copied().ok_or_else(|| {
                    format!(
                        "{}: OpenSTA gave no path with the second library for {} in, {} out at {:e} s",
                        item.chain.file,
                        input_edge.word(),
                        output_edge.word(),
                        item.slews[*slew_index]
                    )
                })?),
                None => None,
            };
            rows.push(Row {
                chain: item.chain.name.clone(),
                slew: item.slews[*slew_index],
                input_edge,
                output_edge,
                sta: item.arrivals[&key],
                spice: delay(full)?,
                spice_half_step: delay(half)?,
                kit,
            });
        }
    }
    let verdict = judge(&rows)?;
    let summary = Summary {
        rows,
        verdict,
        cpu_per_transient: (transients > 0).then(|| cpu / transients as f64),
    };
    crate::files::write_atomically(&options.report, &report(&summary, options))?;
    Ok(summary)
}

pub fn report(summary: &Summary, options: &Options) -> String {
    let mut text = format!(
        "library        {}\ncorner         {}\nbound          {:.0}% of the ngspice delay, step change under {:.1} ps\nstep           {} ps, checked against {} ps\ncpu a transient {}\n",
        options.library.display(),
        options.corner,
        PATH_BOUND * 100.0,
        STEP_BOUND * 1e12,
        STEP * 1e12,
        STEP * 0.5e12,
        match summary.cpu_per_transient {
            Some(seconds) => format!("{seconds:.2} s"),
            None => "none run, every deck came from the cache".to_string(),
        }
    );
    if let Some(kit) = &options.kit_library {
        text.push_str(&format!(
            "kit library    {}, timed by OpenSTA on the same paths and not judged\n",
            kit.display()
        ));
    }
    text.push('\n');
    text.push_str(
        "chain              input  output   slew ns    OpenSTA ps   ngspice ps    error   step ps",
    );
    if options.kit_library.is_some() {
        text.push_str("    kit ps  kit error");
    }
    text.push('\n');
    for row in &summary.rows {
        text.push_str(&format!(
            "{:<18} {:<6} {:<6} {:>9.4} {:>13.2} {:>12.2} {:>7.2}% {:>9.3}",
            row.chain,
            row.input_edge.word(),
            row.output_edge.word(),
            row.slew * 1e9,
            row.sta * 1e12,
            row.spice * 1e12,
            row.error() * 100.0,
            row.step_change() * 1e12
        ));
        if let (Some(kit), Some(error)) = (row.kit, row.kit_error()) {
            text.push_str(&format!(" {:>9.2} {:>9.2}%", kit * 1e12, error * 100.0));
        }
        text.push('\n');
    }
    let worst = &summary.rows[summary.verdict.worst];
    let worst_step = &summary.rows[summary.verdict.worst_step];
    text.push_str(&format!(
        "\nworst error    {:.2}% ({} {} input at {:.4} ns)\nlargest step change {:.3} ps ({} {} input at {:.4} ns)\nverdict        {}\n",
        worst.error() * 100.0,
        worst.chain,
        worst.input_edge.word(),
        worst.slew * 1e9,
        worst_step.step_change() * 1e12,
        worst_step.chain,
        worst_step.input_edge.word(),
        worst_step.slew * 1e9,
        if summary.verdict.passed { "pass" } else { "fail" }
    ));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(sta: f64, spice: f64) -> Row {
        Row {
            chain: "c".to_string(),
            slew: 1e-10,
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            sta,
            spice,
            spice_half_step: spice,
            kit: None,
        }
    }

    #[test]
    fn bound_of_ten_percent_in_both_directions() {
        assert!(judge(&[row(109.9e-12, 100e-12)]).unwrap().passed);
        assert!(!judge(&[row(110.1e-12, 100e-12)]).unwrap().passed);
        assert!(!judge(&[row(89.9e-12, 100e-12)]).unwrap().passed);
    }

    #[test]
    fn worst_of_unequal_errors_in_both_orders() {
        let small = row(101e-12, 100e-12);
        let large = row(92e-12, 100e-12);
        assert_eq!(judge(&[small.clone(), large.clone()]).unwrap().worst, 1);
        assert_eq!(judge(&[large, small]).unwrap().worst, 0);
    }

    #[test]
    fn step_change_fails_past_its_bound() {
        let mut moved = row(100e-12, 100e-12);
        moved.spice_half_step = 100.19e-12;
        assert!(judge(&[moved.clone()]).unwrap().passed);
        moved.spice_half_step = 100.21e-12;
        let other = row(100e-12, 100e-12);
        let verdict = judge(&[other.clone(), moved.clone()]).unwrap();
        assert!(!verdict.passed);
        assert_eq!(verdict.worst_step, 1);
        assert_eq!(judge(&[moved, other]).unwrap().worst_step, 0);
    }

    #[test]
    fn a_chain_adds_its_slews_to_the_library_two_once_each() {
        let chain = chain::parse(
            "slews 0.3294 0.0186 0.174\nu1 inv A Y - 1\n",
            "x.chain",
            "x",
        )
        .unwrap();
        let slews = chain_slews(&[0.0186e-9, 1.263e-9], &chain);
        let wanted = [0.0186e-9, 0.174e-9, 0.3294e-9, 1.263e-9];
        assert_eq!(slews.len(), wanted.len());
        assert!(slews.iter().zip(wanted).all(|(a, b)| same_slew(*a, b)));
        let plain = chain::parse("u1 inv A Y - 1\n", "x.chain", "x").unwrap();
        assert_eq!(
            chain_slews(&[0.0186e-9, 1.263e-9], &plain),
            [0.0186e-9, 1.263e-9]
        );
    }

    #[test]
    fn the_kit_error_is_against_the_same_ngspice_delay() {
        let mut timed = row(110e-12, 100e-12);
        assert_eq!(timed.kit_error(), None);
        timed.kit = Some(95e-12);
        assert!((timed.kit_error().unwrap() + 0.05).abs() < 1e-12);
        assert!((timed.error() - 0.10).abs() < 1e-12);
    }

    #[test]
    fn the_report_gives_the_kit_columns_only_with_a_kit_library() {
        let mut timed = row(111e-12, 100e-12);
        timed.kit = Some(95e-12);
        let summary = Summary {
            verdict: judge(std::slice::from_ref(&timed)).unwrap(),
            rows: vec![timed],
            cpu_per_transient: None,
        };
        let mut options = Options {
            library: PathBuf::from("kelt.lib"),
            corner: "mos_tt".to_string(),
            chains: Vec::new(),
            report: PathBuf::from("report.txt"),
            build: PathBuf::from("build"),
            workers: None,
            kit_library: Some(PathBuf::from("kit.lib")),
        };
        let text = report(&summary, &options);
        assert!(text.contains("kit library    kit.lib"), "{text}");
        assert!(text.contains("kit ps  kit error"), "{text}");
        assert!(text.contains("  111.00       100.00   11.00%"), "{text}");
        assert!(text.contains("95.00     -5.00%"), "{text}");
        assert!(text.contains("verdict        fail"), "{text}");
        options.kit_library = None;
        let text = report(&summary, &options);
        assert!(!text.contains("kit"), "{text}");
    }

    #[test]
    fn missing_values_fail() {
        assert!(judge(&[]).is_err());
        assert!(judge(&[row(f64::NAN, 100e-12)]).is_err());
        assert!(judge(&[row(100e-12, 0.0)]).is_err());
    }

    #[test]
    fn path_delay_needs_both_crossings_in_order() {
        let values = |pairs: &[(&str, f64)]| -> BTreeMap<String, f64> {
            pairs
                .iter()
                .map(|(name, value)| (name.to_string(), *value))
                .collect()
        };
        let delay = path_delay(&values(&[("p0_tin", 1e-10), ("p0_tout", 4e-10)]), "p0").unwrap();
        assert!((delay - 3e-10).abs() < 1e-22);
        assert!(path_delay(&values(&[("p0_tin", 1e-10)]), "p0")
            .unwrap_err()
            .contains("no p0_tout"));
        assert!(path_delay(&values(&[("p0_tout", 1e-10)]), "p0")
            .unwrap_err()
            .contains("no p0_tin"));
        assert!(path_delay(&values(&[("p0_tin", 1e-10), ("p0_tout", f64::NAN)]), "p0").is_err());
        assert!(path_delay(&values(&[("p0_tin", 4e-10), ("p0_tout", 1e-10)]), "p0").is_err());
        assert!(path_delay(&values(&[("p1_tin", 1e-10), ("p1_tout", 4e-10)]), "p0").is_err());
    }

    #[test]
    fn arrivals_are_read_and_garbled_lines_fail() {
        let text = "read\narrival 0.0186 rise fall 0.056143\narrival 0.0186 fall rise 0.071268\n";
        let arrivals = parse_arrivals(text).unwrap();
        assert_eq!(
            arrivals[&("0.0186".to_string(), Edge::Rise, Edge::Fall)],
            0.056143
        );
        assert_eq!(arrivals.len(), 2);
        assert!(parse_arrivals("arrival 0.0186 rise fall\n").is_err());
        assert!(parse_arrivals("arrival 0.0186 rise fall x\n").is_err());
        assert!(parse_arrivals("arrival 0.0186 up fall 0.1\n").is_err());
        assert!(parse_arrivals("arrival 0.1 rise fall 0.1\narrival 0.1 rise fall 0.2\n").is_err());
    }
}
