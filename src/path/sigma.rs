use super::chain::{self, Chain, Stage};
use crate::char::measure::Edge;
use crate::liberty::function::parse_function;
use crate::liberty::interp;
use crate::liberty::unquote;
use crate::liberty::view::{Cell, Library, Pin, Table, Timing};
use crate::sigma::csv::{close, Keyed, Local};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PathDelay {
    pub mean: f64,
    pub sigma: f64,
}

// sigma_path^2 = sum sigma_i^2 + 2 sum over pairs rho sigma_i sigma_j
pub fn variance(sigmas: &[f64], rho: f64) -> f64 {
    let mut total = 0.0;
    for (position, first) in sigmas.iter().enumerate() {
        total += first * first;
        for second in &sigmas[position + 1..] {
            total += 2.0 * rho * first * second;
        }
    }
    total
}

pub fn check_plain(stages: usize, rho: f64, sigma: f64) -> Result<(), String> {
    if stages < 1 {
        return Err(format!("{stages} stages; a path needs at least 1"));
    }
    if !(rho.is_finite() && (-1.0..=1.0).contains(&rho)) {
        return Err(format!("rho {rho} lies outside -1 to 1"));
    }
    // Below -1/(N-1) the N stages cannot all pair at rho, and the variance would go below zero.
    if stages > 1 && rho < -1.0 / (stages - 1) as f64 {
        return Err(format!(
            "rho {rho} lies below -1/(N-1) = {:.6}, so {stages} stages cannot all be correlated at it",
            -1.0 / (stages - 1) as f64
        ));
    }
    if !(sigma.is_finite() && sigma >= 0.0) {
        return Err(format!("sigma {sigma} is not a number at or above zero"));
    }
    Ok(())
}

// N equal stages with one correlation between every pair
pub fn plain(stages: usize, rho: f64, mean: f64, sigma: f64) -> Result<PathDelay, String> {
    check_plain(stages, rho, sigma)?;
    if !mean.is_finite() {
        return Err(format!("mean {mean} is not a number"));
    }
    let sigmas = vec![sigma; stages];
    Ok(PathDelay {
        mean: mean * stages as f64,
        sigma: variance(&sigmas, rho).max(0.0).sqrt(),
    })
}

// The tutorial's Simple probability calculations split each stage's sigma into an independent
// part a and a shared part b and add them linearly, sqrt(N) a + N b. With a^2 = (1 - rho)
// sigma^2 and b^2 = rho sigma^2 this is the comparison printed beside the variance sum.
pub fn linear_sum(stages: usize, rho: f64, sigma: f64) -> Option<f64> {
    (0.0..=1.0).contains(&rho).then(|| {
        let count = stages as f64;
        count.sqrt() * sigma * (1.0 - rho).sqrt() + count * sigma * rho.sqrt()
    })
}

pub fn plain_report(stages: usize, rho: f64, mean: f64, sigma: f64, path: &PathDelay) -> String {
    let mut text = format!(
        "stages            {stages}\nrho               {rho}\nstage mean        {mean}\nstage sigma       {sigma}\npath mean         {:.4}\npath sigma        {:.4}\n",
        path.mean, path.sigma
    );
    text.push_str(&format!(
        "sigma over mean   {}\n",
        ratio_text(path.sigma, path.mean)
    ));
    match linear_sum(stages, rho, sigma) {
        Some(sum) => text.push_str(&format!(
            "linear sum        {sum:.4} (the tutorial's sum of sqrt(N) a and N b with a^2 = (1 - rho) sigma^2 and b^2 = rho sigma^2, a comparison)\n"
        )),
        None => text.push_str("linear sum        none, rho is below zero\n"),
    }
    text
}

pub fn ratio_text(sigma: f64, mean: f64) -> String {
    if mean == 0.0 {
        "none, the mean is zero".to_string()
    } else {
        format!("{:.4}%", 100.0 * sigma / mean)
    }
}

// the sigma of early and late taken together, sqrt((early^2 + late^2) / 2)
pub fn combined(early: f64, late: f64) -> f64 {
    ((early * early + late * late) / 2.0).sqrt()
}

// One arc read at one slew and load. Times in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Lookup {
    pub delay: f64,
    pub transition: f64,
    pub delay_sigma: f64,
    pub transition_sigma: f64,
    // Liberty lines of the tables read, with their names
    pub tables: Vec<(String, usize)>,
}

pub struct Arc<'a> {
    pub cell: &'a Cell,
    pub pin: &'a Pin,
    pub timing: &'a Timing,
    pub edge: Edge,
}

pub fn kind_of(name: &str, edge: Edge) -> String {
    name.replace("EDGE", edge.word())
}

pub fn timing_type(timing: &Timing) -> String {
    timing
        .timing_type
        .as_deref()
        .map(unquote)
        .unwrap_or_else(|| "combinational".to_string())
}

impl<'a> Arc<'a> {
    pub fn label(&self) -> String {
        format!(
            "{} {} from {}{} {}",
            self.cell.name,
            self.pin.name,
            unquote(&self.timing.related_pin),
            self.timing
                .when
                .as_deref()
                .map(|when| format!(" when {}", unquote(when)))
                .unwrap_or_default(),
            self.edge.word()
        )
    }

    fn table(
        &self,
        library: &Library,
        file: &str,
        kind: &str,
        sigma_type: Option<&str>,
    ) -> Result<&'a Table, String> {
        let table = self
            .timing
            .tables
            .iter()
            .find(|table| {
                table.kind == kind
                    && table.sigma_type.as_deref().map(unquote).as_deref() == sigma_type
            })
            .ok_or_else(|| {
                format!(
                    "{file}:{}: {} has no {kind}{}",
                    self.timing.line,
                    self.label(),
                    sigma_type
                        .map(|sigma_type| format!(" with sigma_type {sigma_type}"))
                        .unwrap_or_default()
                )
            })?;
        let template = library
            .templates
            .iter()
            .find(|template| template.name == table.template);
        let variables = template.map(|template| {
            (
                template.variable_1.as_deref().unwrap_or(""),
                template.variable_2.as_deref().unwrap_or(""),
            )
        });
        if variables != Some(("input_net_transition", "total_output_net_capacitance")) {
            return Err(format!(
                "{file}:{}: {kind} of {} does not index input_net_transition and then total_output_net_capacitance",
                table.line, self.cell.name
            ));
        }
        Ok(table)
    }

    pub fn lookup(
        &self,
        library: &Library,
        file: &str,
        slew: f64,
        load: f64,
    ) -> Result<Lookup, String> {
        let mut tables = Vec::new();
        let mut read = |kind: &str, sigma_type: Option<&str>| -> Result<f64, String> {
            let table = self.table(library, file, kind, sigma_type)?;
            tables.push((
                match sigma_type {
                    Some(sigma_type) => format!("{kind} {sigma_type}"),
                    None => kind.to_string(),
                },
                table.line,
            ));
            Ok(interp::lookup(
                &table.index_1,
                &table.index_2,
                &table.values,
                slew,
                load,
            ))
        };
        let edge = self.edge;
        let delay = read(&kind_of("cell_EDGE", edge), None)?;
        let transition = read(&kind_of("EDGE_transition", edge), None)?;
        let delay_early = read(&kind_of("ocv_sigma_cell_EDGE", edge), Some("early"))?;
        let delay_late = read(&kind_of("ocv_sigma_cell_EDGE", edge), Some("late"))?;
        let transition_early = read(&kind_of("ocv_sigma_EDGE_transition", edge), Some("early"))?;
        let transition_late = read(&kind_of("ocv_sigma_EDGE_transition", edge), Some("late"))?;
        Ok(Lookup {
            delay,
            transition,
            delay_sigma: combined(delay_early, delay_late),
            transition_sigma: combined(transition_early, transition_late),
            tables,
        })
    }

    // the first slew of the delay table, where the fixed point of copies starts
    pub fn first_slew(&self, library: &Library, file: &str) -> Result<f64, String> {
        let table = self.table(library, file, &kind_of("cell_EDGE", self.edge), None)?;
        table
            .index_1
            .first()
            .copied()
            .ok_or_else(|| format!("{file}:{}: the table has no index_1", table.line))
    }

    pub fn slope(
        &self,
        library: &Library,
        file: &str,
        slew: f64,
        load: f64,
    ) -> Result<f64, String> {
        let table = self.table(library, file, &kind_of("cell_EDGE", self.edge), None)?;
        Ok(slope(
            &table.index_1,
            &table.index_2,
            &table.values,
            slew,
            load,
        ))
    }

    fn rows<'b, R: Keyed>(&self, rows: &'b [R]) -> Vec<&'b R> {
        let when = self.timing.when.as_deref().map(unquote).unwrap_or_default();
        let related_pin = unquote(&self.timing.related_pin);
        let timing_type = timing_type(self.timing);
        rows.iter()
            .filter(|row| {
                let point = row.point();
                point.cell == self.cell.name
                    && point.pin == self.pin.name
                    && point.related_pin == related_pin
                    && point.timing_type == timing_type
                    && point.when == when
                    && point.edge == self.edge
            })
            .collect()
    }

    // The rows of the arc's group and edge in a local or global file, which must fill the grid of
    // their slews and loads. The message for a hole writes its slew and load with number. Where
    // two rows fall on one point, second may refuse the later one, or else it takes the point.
    pub fn grid<'b, R: Keyed>(
        &self,
        file: &str,
        rows: &'b [R],
        number: fn(f64) -> String,
        second: impl Fn(&R, &R) -> Result<(), String>,
    ) -> Result<Grid<'b, R>, String> {
        let rows = self.rows(rows);
        if rows.is_empty() {
            return Err(format!("{file}: no row for {}", self.label()));
        }
        let mut slews: Vec<f64> = rows.iter().map(|row| row.point().slew).collect();
        let mut loads: Vec<f64> = rows.iter().map(|row| row.point().load).collect();
        for axis in [&mut slews, &mut loads] {
            axis.sort_by(f64::total_cmp);
            axis.dedup_by(|a, b| close(*a, *b));
        }
        let mut grid: Vec<Vec<Option<&R>>> = vec![vec![None; loads.len()]; slews.len()];
        for row in &rows {
            let point = row.point();
            let i = slews
                .iter()
                .position(|slew| close(*slew, point.slew))
                .expect("slew listed");
            let j = loads
                .iter()
                .position(|load| close(*load, point.load))
                .expect("load listed");
            if let Some(first) = grid[i][j] {
                second(first, row)?;
            }
            grid[i][j] = Some(row);
        }
        let mut cells = Vec::new();
        for (i, line) in grid.iter().enumerate() {
            let mut found = Vec::new();
            for (j, row) in line.iter().enumerate() {
                found.push(row.ok_or_else(|| {
                    format!(
                        "{file}: the rows of {} do not form a grid, none at {} ns and {} pF",
                        self.label(),
                        number(slews[i] * 1e9),
                        number(loads[j] * 1e12)
                    )
                })?);
            }
            cells.push(found);
        }
        Ok(Grid {
            rows,
            slews,
            loads,
            cells,
        })
    }

    // The correlation of delay and transition, interpolated between the rows of the local file,
    // which lie on the sigma table's grid, and held within -1 to 1 where it extrapolates.
    pub fn correlation(
        &self,
        local: &Local,
        slew: f64,
        load: f64,
    ) -> Result<(f64, Vec<usize>), String> {
        // a later row at a point replaces the first
        let grid = self.grid(
            &local.file,
            &local.rows,
            |value| value.to_string(),
            |_, _| Ok(()),
        )?;
        let correlation = grid
            .lookup(|row| row.correlation, slew, load)
            .clamp(-1.0, 1.0);
        Ok((correlation, grid.lines()))
    }
}

// The rows of one arc's group and edge on the grid of their slews and loads, the cells by slew and
// then by load, and the rows in the file's order.
pub struct Grid<'b, R> {
    pub rows: Vec<&'b R>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    cells: Vec<Vec<&'b R>>,
}

impl<R: Keyed> Grid<'_, R> {
    // a value of the rows, interpolated bilinearly and extrapolated linearly
    pub fn lookup(&self, value: impl Fn(&R) -> f64, slew: f64, load: f64) -> f64 {
        let values: Vec<Vec<f64>> = self
            .cells
            .iter()
            .map(|line| line.iter().map(|row| value(row)).collect())
            .collect();
        interp::lookup(&self.slews, &self.loads, &values, slew, load)
    }

    // the lines of the rows, in order
    pub fn lines(&self) -> Vec<usize> {
        let mut lines: Vec<usize> = self.rows.iter().map(|row| row.line()).collect();
        lines.sort_unstable();
        lines
    }
}

// A delay's slope to input slew, by a central difference on the interpolated table. At a grid
// slew it is the mean of the slopes of the two intervals that meet there.
pub fn slope(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> f64 {
    let at = |x: f64| interp::lookup(index_1, index_2, values, x, load);
    (at(slew + SLOPE_STEP) - at(slew - SLOPE_STEP)) / (2.0 * SLOPE_STEP)
}

// half the span of the central difference for a delay's slope to input slew, in seconds
pub const SLOPE_STEP: f64 = 1e-15;

fn has_sigma(library: &Library) -> bool {
    library.cells.iter().any(|cell| {
        cell.pins.iter().any(|pin| {
            pin.timings.iter().any(|timing| {
                timing
                    .tables
                    .iter()
                    .any(|table| table.kind.starts_with("ocv_sigma_"))
            })
        })
    })
}

pub fn read_library(path: &std::path::Path) -> Result<(Library, String), String> {
    let file = path.display().to_string();
    let doc = crate::liberty::read(path).map_err(|error| error.to_string())?;
    let library = crate::liberty::library(&doc, &file).map_err(|error| error.to_string())?;
    if !has_sigma(&library) {
        return Err(format!(
            "{file}: no ocv_sigma table in the library; pathsigma needs one written by kelt sigma"
        ));
    }
    Ok((library, file))
}

fn output_of<'a>(
    cell: &'a Cell,
    related_pin: &str,
    when: Option<&str>,
) -> Vec<(&'a Pin, &'a Timing)> {
    let mut found = Vec::new();
    for pin in &cell.pins {
        for timing in &pin.timings {
            let own_when = timing.when.as_deref().map(unquote);
            if unquote(&timing.related_pin) == related_pin
                && timing_type(timing) == "combinational"
                && when.is_none_or(|when| own_when.as_deref() == Some(when))
            {
                found.push((pin, timing));
            }
        }
    }
    found
}

// one arc named on the command line, for N copies of it
pub fn named_arc<'a>(
    library: &'a Library,
    file: &str,
    cell: &str,
    related_pin: &str,
    when: Option<&str>,
    edge: Edge,
) -> Result<Arc<'a>, String> {
    let found = library
        .cell(cell)
        .ok_or_else(|| format!("{file}: no cell {cell}"))?;
    let groups = output_of(found, related_pin, when);
    match groups.as_slice() {
        [(pin, timing)] => Ok(Arc {
            cell: found,
            pin,
            timing,
            edge,
        }),
        [] => Err(format!(
            "{file}: {cell} has no combinational timing group from {related_pin}{}",
            when.map(|when| format!(" when {when}")).unwrap_or_default()
        )),
        _ => Err(format!(
            "{file}: {cell} has {} combinational timing groups from {related_pin}; name one with --when",
            groups.len()
        )),
    }
}

// The timing group of a chain stage: from its input to its output, with a when that the side
// inputs meet, or none.
fn stage_arc<'a>(
    library: &'a Library,
    file: &str,
    chain: &Chain,
    stage: &Stage,
    edge: Edge,
) -> Result<Arc<'a>, String> {
    let place = format!("{}:{}", chain.file, stage.line);
    let cell = library
        .cell(&stage.cell)
        .ok_or_else(|| format!("{place}: no cell {} in {file}", stage.cell))?;
    let output = stage.output.as_deref().expect("a stage of the path");
    let pin = cell
        .pin(output)
        .ok_or_else(|| format!("{place}: {} has no pin {output} in {file}", stage.cell))?;
    let mut matching = Vec::new();
    for timing in &pin.timings {
        if unquote(&timing.related_pin) != stage.input || timing_type(timing) != "combinational" {
            continue;
        }
        let met = match &timing.when {
            Some(when) => parse_function(&unquote(when))
                .map_err(|message| format!("{file}:{}: {message}", timing.line))?
                .eval(&|name: &str| stage.side(name)),
            None => true,
        };
        if met {
            matching.push(timing);
        }
    }
    // A group of one side state is met beside the group without when, which OpenSTA leaves for
    // the conditional one under case analysis.
    if matching.iter().any(|timing| timing.when.is_some()) {
        matching.retain(|timing| timing.when.is_some());
    }
    match matching.as_slice() {
        [timing] => Ok(Arc {
            cell,
            pin,
            timing,
            edge,
        }),
        [] => Err(format!(
            "{place}: {file} has no timing group of {} from {} to {output} under the side inputs",
            stage.cell, stage.input
        )),
        _ => Err(format!(
            "{place}: {file} has {} timing groups of {} from {} to {output} under the side inputs",
            matching.len(),
            stage.cell,
            stage.input
        )),
    }
}

pub fn pin_capacitance(pin: &Pin, edge: Edge) -> Option<f64> {
    match edge {
        Edge::Rise => pin.rise_capacitance,
        Edge::Fall => pin.fall_capacitance,
    }
    .or(pin.capacitance)
}

#[derive(Clone, Debug, PartialEq)]
pub struct StageSigma {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub lookup: Lookup,
    pub correlation: f64,
    pub local_lines: Vec<usize>,
    // the next stage's delay slope to input slew, zero for the last stage
    pub next_slope: f64,
}

impl StageSigma {
    pub fn slew_term(&self) -> f64 {
        self.next_slope * self.lookup.transition_sigma
    }

    pub fn sigma(&self) -> f64 {
        stage_sigma(self.lookup.delay_sigma, self.slew_term(), self.correlation)
    }
}

// A stage's delay and its slew term, correlated as its delay and transition are.
pub fn stage_sigma(delay_sigma: f64, slew_term: f64, correlation: f64) -> f64 {
    (delay_sigma * delay_sigma
        + slew_term * slew_term
        + 2.0 * correlation * delay_sigma * slew_term)
        .max(0.0)
        .sqrt()
}

#[derive(Clone, Debug, PartialEq)]
pub struct ChainSigma {
    pub chain_file: String,
    pub library: String,
    pub local: String,
    pub input_edge: Edge,
    pub input_slew: f64,
    pub stages: Vec<StageSigma>,
    // line of the library's normalized_driver_waveform, None for straight ramps
    pub waveform_line: Option<usize>,
}

impl ChainSigma {
    pub fn mean(&self) -> f64 {
        self.stages.iter().map(|stage| stage.lookup.delay).sum()
    }

    // Under local variation the stages are independent once each carries its slew term.
    pub fn sigma(&self) -> f64 {
        let sigmas: Vec<f64> = self.stages.iter().map(StageSigma::sigma).collect();
        variance(&sigmas, 0.0).sqrt()
    }

    pub fn sigma_without_slew(&self) -> f64 {
        let sigmas: Vec<f64> = self
            .stages
            .iter()
            .map(|stage| stage.lookup.delay_sigma)
            .collect();
        variance(&sigmas, 0.0).sqrt()
    }
}

// One stage of a chain's path, read at its input slew and load, with the next stage's slope to
// input slew. Local and global path sigma both start from it.
pub struct ChainStage<'a> {
    pub arc: Arc<'a>,
    // the chain file and line with the instance, for messages
    pub place: String,
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub lookup: Lookup,
    // zero for the last stage
    pub next_slope: f64,
}

impl ChainStage<'_> {
    pub fn at(&self, message: String) -> String {
        format!("{}: {message}", self.place)
    }
}

// The stages on the chain's path with their edges, the slews carried through the nominal
// transition tables, the loads of wire and pins, and each stage's next slope.
pub fn walk<'a>(
    library: &'a Library,
    file: &str,
    chain: &Chain,
    input_edge: Edge,
    input_slew: f64,
) -> Result<Vec<ChainStage<'a>>, String> {
    let inverting = chain::check(chain, library)?;
    let connections = chain::connections(chain);
    let path: Vec<usize> = (0..chain.stages.len())
        .filter(|index| chain.stages[*index].on_path())
        .collect();

    let mut stages: Vec<ChainStage> = Vec::new();
    let mut edge = input_edge;
    let mut slew = input_slew;
    for (position, index) in path.iter().enumerate() {
        let stage = &chain.stages[*index];
        let output_edge = if inverting[position] {
            edge.opposite()
        } else {
            edge
        };
        let arc = stage_arc(library, file, chain, stage, output_edge)?;
        let net = &connections[*index].1;
        let mut load = stage.wire;
        for (other, (input, _)) in chain.stages.iter().zip(&connections) {
            if input != net {
                continue;
            }
            let cell = library.cell(&other.cell).expect("checked by chain::check");
            let pin = cell.pin(&other.input).expect("checked by chain::check");
            load += pin_capacitance(pin, output_edge).ok_or_else(|| {
                format!(
                    "{}:{}: {} {} has no capacitance in {file}",
                    chain.file, other.line, other.cell, other.input
                )
            })?;
        }
        let place = format!("{}:{}: stage {}", chain.file, stage.line, stage.instance);
        let lookup = arc
            .lookup(library, file, slew, load)
            .map_err(|message| format!("{place}: {message}"))?;
        let next_slew = lookup.transition;
        stages.push(ChainStage {
            arc,
            place,
            instance: stage.instance.clone(),
            cell: stage.cell.clone(),
            input: stage.input.clone(),
            output: stage.output.clone().expect("a stage of the path"),
            input_edge: edge,
            output_edge,
            slew,
            load,
            lookup,
            next_slope: 0.0,
        });
        edge = output_edge;
        slew = next_slew;
    }
    for position in 1..stages.len() {
        let next = &stages[position];
        let slope = next.arc.slope(library, file, next.slew, next.load)?;
        stages[position - 1].next_slope = slope;
    }
    Ok(stages)
}

pub fn chain_sigma(
    library: &Library,
    file: &str,
    local: &Local,
    chain: &Chain,
    input_edge: Edge,
    input_slew: f64,
) -> Result<ChainSigma, String> {
    let mut stages = Vec::new();
    for stage in walk(library, file, chain, input_edge, input_slew)? {
        let (correlation, local_lines) = stage
            .arc
            .correlation(local, stage.slew, stage.load)
            .map_err(|message| stage.at(message))?;
        stages.push(StageSigma {
            instance: stage.instance,
            cell: stage.cell,
            input: stage.input,
            output: stage.output,
            input_edge: stage.input_edge,
            output_edge: stage.output_edge,
            slew: stage.slew,
            load: stage.load,
            lookup: stage.lookup,
            correlation,
            local_lines,
            next_slope: stage.next_slope,
        });
    }
    Ok(ChainSigma {
        chain_file: chain.file.clone(),
        library: file.to_string(),
        local: local.file.clone(),
        input_edge,
        input_slew,
        stages,
        waveform_line: waveform_line(library),
    })
}

pub fn waveform_line(library: &Library) -> Option<usize> {
    library
        .thresholds
        .waveform
        .as_ref()
        .map(|waveform| waveform.line)
}

pub fn lines_text(lines: &[usize]) -> String {
    match (lines.first(), lines.last()) {
        (Some(first), Some(last)) if lines.len() == last - first + 1 => {
            format!("{first} to {last}")
        }
        _ => lines
            .iter()
            .map(usize::to_string)
            .collect::<Vec<_>>()
            .join(", "),
    }
}

// the driver waveform's line or straight ramps, for a report's header
pub fn edges_text(waveform_line: Option<usize>) -> String {
    match waveform_line {
        Some(line) => {
            format!("the library's normalized_driver_waveform at line {line}, scaled to each slew")
        }
        None => "straight ramps, the library has no normalized_driver_waveform".to_string(),
    }
}

pub fn chain_report(analysis: &ChainSigma) -> String {
    let edges = edges_text(analysis.waveform_line);
    let mut text = format!(
        "library           {}\nlocal file        {}\nchain             {}\ninput             {} at {:.6} ns\ninput edges       {edges}\nvariation         local, stages independent but for the slew term\n\n",
        analysis.library,
        analysis.local,
        analysis.chain_file,
        analysis.input_edge.word(),
        analysis.input_slew * 1e9
    );
    text.push_str("stage  cell              arc         edges      slew ns   load fF  delay ps  trans ps  delay sigma  trans sigma  correlation  next slope  slew term  stage sigma\n");
    for stage in &analysis.stages {
        text.push_str(&format!(
            "{:<6} {:<17} {:<11} {:<10} {:>7.4} {:>9.3} {:>9.3} {:>9.3} {:>12.4} {:>12.4} {:>12.4} {:>11.4} {:>10.4} {:>12.4}\n",
            stage.instance,
            stage.cell,
            format!("{} to {}", stage.input, stage.output),
            format!("{} {}", stage.input_edge.word(), stage.output_edge.word()),
            stage.slew * 1e9,
            stage.load * 1e15,
            stage.lookup.delay * 1e12,
            stage.lookup.transition * 1e12,
            stage.lookup.delay_sigma * 1e12,
            stage.lookup.transition_sigma * 1e12,
            stage.correlation,
            stage.next_slope,
            stage.slew_term() * 1e12,
            stage.sigma() * 1e12
        ));
    }
    text.push_str("\ntables read\n");
    for stage in &analysis.stages {
        let tables: Vec<String> = stage
            .lookup
            .tables
            .iter()
            .map(|(name, line)| format!("{name} line {line}"))
            .collect();
        text.push_str(&format!(
            "{:<6} {}; {} lines {}\n",
            stage.instance,
            tables.join(", "),
            file_name(&analysis.local),
            lines_text(&stage.local_lines)
        ));
    }
    text.push_str(&format!(
        "\npath mean         {:.3} ps\npath sigma        {:.4} ps\nwithout slew term {:.4} ps\nsigma over mean   {}\n",
        analysis.mean() * 1e12,
        analysis.sigma() * 1e12,
        analysis.sigma_without_slew() * 1e12,
        ratio_text(analysis.sigma(), analysis.mean())
    ));
    text
}

pub fn file_name(path: &str) -> String {
    std::path::Path::new(path)
        .file_name()
        .map(|name| name.to_string_lossy().to_string())
        .unwrap_or_else(|| path.to_string())
}

// N copies of one arc at one slew and load, with one correlation between every pair
pub fn copies_report(
    file: &str,
    arc: &Arc,
    lookup: &Lookup,
    stages: usize,
    rho: f64,
    slew: f64,
    load: f64,
) -> Result<String, String> {
    let path = plain(stages, rho, lookup.delay, lookup.delay_sigma)?;
    let tables: Vec<String> = lookup
        .tables
        .iter()
        .map(|(name, line)| format!("{name} line {line}"))
        .collect();
    Ok(format!(
        "library           {file}\narc               {}\npoint             {:.6} ns, {:.6} pF\ntables read       {}\nstage delay       {:.3} ps\nstage sigma       {:.4} ps (sqrt of the mean of early^2 and late^2)\nstages            {stages}\nrho               {rho}\npath mean         {:.3} ps\npath sigma        {:.4} ps\nsigma over mean   {}\n",
        arc.label(),
        slew * 1e9,
        load * 1e12,
        tables.join(", "),
        lookup.delay * 1e12,
        lookup.delay_sigma * 1e12,
        path.mean * 1e12,
        path.sigma * 1e12,
        ratio_text(path.sigma, path.mean)
    ))
}

#[cfg(test)]
pub(super) mod tests {
    use super::*;
    use crate::sigma::csv::LocalRow;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance
    }

    #[test]
    fn tutorial_five_stages() {
        let correlated = plain(5, 1.0, 100.0, 5.0).unwrap();
        assert_eq!(correlated.mean, 500.0);
        assert!(close(correlated.sigma, 25.0, 1e-9));
        let independent = plain(5, 0.0, 100.0, 5.0).unwrap();
        assert!(close(independent.sigma, 11.1803, 1e-4));
        let ten = plain(10, 0.0, 100.0, 5.0).unwrap();
        let factor = (ten.sigma / ten.mean) / (5.0 / 100.0);
        assert!(close(factor, 0.316, 5e-4), "{factor}");
    }

    #[test]
    fn tutorial_mixed_case_beside_the_variance_sum() {
        let sigma = 17f64.sqrt();
        let rho = 16.0 / 17.0;
        let path = plain(5, rho, 100.0, sigma).unwrap();
        assert!(close(path.sigma, 20.1246, 1e-4), "{}", path.sigma);
        assert!(close(linear_sum(5, rho, sigma).unwrap(), 22.2361, 1e-4));
        assert!(close(linear_sum(5, 0.0, 5.0).unwrap(), 11.1803, 1e-4));
        assert!(close(linear_sum(5, 1.0, 5.0).unwrap(), 25.0, 1e-9));
        assert_eq!(linear_sum(5, -0.1, 5.0), None);
    }

    #[test]
    fn unequal_sigmas_by_hand() {
        // 3^2 + 4^2 + 2 * 0.5 * 3 * 4 = 37
        assert!(close(variance(&[3.0, 4.0], 0.5), 37.0, 1e-12));
        assert!(close(variance(&[4.0, 3.0], 0.5), 37.0, 1e-12));
        assert!(close(variance(&[3.0, 4.0], -0.5), 13.0, 1e-12));
        assert!(close(variance(&[3.0], 0.9), 9.0, 1e-12));
    }

    #[test]
    fn limits_of_the_plain_numbers() {
        assert!(plain(1, 1.0, 100.0, 5.0).is_ok());
        assert!(plain(0, 0.0, 100.0, 5.0)
            .unwrap_err()
            .contains("at least 1"));
        assert!(plain(2, 1.0001, 100.0, 5.0)
            .unwrap_err()
            .contains("outside -1 to 1"));
        assert!(plain(2, -1.0001, 100.0, 5.0)
            .unwrap_err()
            .contains("outside -1 to 1"));
        assert!(plain(2, -1.0, 100.0, 5.0).is_ok());
        assert!(plain(5, -0.25, 100.0, 5.0).is_ok());
        assert!(plain(5, -0.2501, 100.0, 5.0)
            .unwrap_err()
            .contains("-1/(N-1)"));
        assert!(plain(2, 0.0, 100.0, 0.0).is_ok());
        assert!(plain(2, 0.0, 100.0, -0.001)
            .unwrap_err()
            .contains("at or above zero"));
        assert!(plain(2, f64::NAN, 100.0, 5.0).is_err());
        assert!(plain(2, 0.0, f64::NAN, 5.0).is_err());
    }

    #[test]
    fn stage_sigma_with_its_slew_term() {
        // 3^2 + 4^2 + 2 * 0.5 * 3 * 4 = 37, and the term against the delay at -0.5 gives 13
        assert!(close(stage_sigma(3.0, 4.0, 0.5), 37f64.sqrt(), 1e-12));
        assert!(close(stage_sigma(3.0, 4.0, -0.5), 13f64.sqrt(), 1e-12));
        assert!(close(stage_sigma(3.0, 0.0, -1.0), 3.0, 1e-12));
        assert!(close(combined(3.0, 4.0), 12.5f64.sqrt(), 1e-12));
    }

    fn row(line: usize, slew: f64, load: f64, correlation: f64) -> LocalRow {
        LocalRow {
            line,
            cell: "c".to_string(),
            pin: "Y".to_string(),
            related_pin: "A".to_string(),
            timing_type: "combinational".to_string(),
            when: String::new(),
            edge: Edge::Fall,
            slew,
            load,
            delay_sigma: 1e-12,
            transition_sigma: 1e-12,
            correlation,
        }
    }

    pub(in crate::path) struct Group {
        pub cell: Cell,
        pub pin: Pin,
        pub timing: Timing,
    }

    // one combinational timing group of cell c from A to Y
    pub(in crate::path) fn group() -> Group {
        let timing = Timing {
            related_pin: "A".to_string(),
            timing_type: Some("combinational".to_string()),
            timing_sense: None,
            when: None,
            sdf_cond: None,
            tables: Vec::new(),
            line: 1,
        };
        Group {
            cell: Cell {
                name: "c".to_string(),
                area: None,
                pins: Vec::new(),
                line: 1,
            },
            pin: Pin {
                name: "Y".to_string(),
                direction: None,
                function: None,
                three_state: None,
                capacitance: None,
                rise_capacitance: None,
                fall_capacitance: None,
                max_capacitance: None,
                max_transition: None,
                timings: vec![timing.clone()],
                line: 1,
            },
            timing,
        }
    }

    pub(in crate::path) fn arc(group: &Group) -> Arc<'_> {
        Arc {
            cell: &group.cell,
            pin: &group.pin,
            timing: &group.timing,
            edge: Edge::Fall,
        }
    }

    // a grid of slews 1, 2, 4 ps and loads 10, 20, 40 fF, its points in shuffled order
    pub(in crate::path) const SLEWS: [f64; 3] = [1e-12, 2e-12, 4e-12];
    pub(in crate::path) const LOADS: [f64; 3] = [10e-15, 20e-15, 40e-15];
    pub(in crate::path) const SHUFFLED: [(usize, usize); 9] = [
        (2, 1),
        (0, 0),
        (1, 2),
        (2, 2),
        (0, 2),
        (1, 0),
        (2, 0),
        (0, 1),
        (1, 1),
    ];

    #[test]
    fn correlation_between_the_rows_of_its_grid() {
        let group = group();
        let arc = arc(&group);
        // every value different
        let values = [[0.10, 0.20, 0.35], [0.30, 0.45, 0.50], [0.55, 0.70, 0.90]];
        let mut rows = Vec::new();
        for (i, j) in SHUFFLED {
            rows.push(row(rows.len() + 2, SLEWS[i], LOADS[j], values[i][j]));
        }
        let mut other = row(11, 1e-12, 10e-15, -0.9);
        other.edge = Edge::Rise;
        rows.push(other);
        let local = Local {
            file: "x.local.csv".to_string(),
            rows: rows.clone(),
        };

        // the last interval of both axes, at a quarter of the slew's and half the load's
        let (value, lines) = arc.correlation(&local, 2.5e-12, 30e-15).unwrap();
        let low = 0.45 + 0.5 * (0.50 - 0.45);
        let high = 0.70 + 0.5 * (0.90 - 0.70);
        assert!(close(value, low + 0.25 * (high - low), 1e-12), "{value}");
        assert_eq!(lines, (2..=10).collect::<Vec<_>>());
        let (corner, _) = arc.correlation(&local, 4e-12, 40e-15).unwrap();
        assert!(close(corner, 0.90, 1e-12));
        let (beyond, _) = arc.correlation(&local, 40e-12, 400e-15).unwrap();
        assert_eq!(beyond, 1.0);

        let mut gap = rows.clone();
        gap.remove(3);
        let error = arc
            .correlation(
                &Local {
                    file: "x.local.csv".to_string(),
                    rows: gap,
                },
                2e-12,
                20e-15,
            )
            .unwrap_err();
        assert!(
            error.contains("do not form a grid, none at 0.004 ns and 0.04 pF"),
            "{error}"
        );
        let error = arc
            .correlation(
                &Local {
                    file: "x.local.csv".to_string(),
                    rows: rows[9..].to_vec(),
                },
                2e-12,
                20e-15,
            )
            .unwrap_err();
        assert!(error.contains("no row for c Y from A fall"), "{error}");
    }

    #[test]
    fn slope_off_the_grid_and_in_the_last_interval() {
        // slews 10, 20, 40 ps and loads 1, 2, 4 fF, every value different
        let index_1 = [10e-12, 20e-12, 40e-12];
        let index_2 = [1e-15, 2e-15, 4e-15];
        let values = vec![
            vec![30e-12, 34e-12, 41e-12],
            vec![33e-12, 38e-12, 46e-12],
            vec![39e-12, 45e-12, 55e-12],
        ];
        // last interval of both axes, a quarter into the slews and half into the loads
        let low = (45e-12 - 38e-12) / 20e-12;
        let high = (55e-12 - 46e-12) / 20e-12;
        let wanted = low + 0.5 * (high - low);
        let found = slope(&index_1, &index_2, &values, 25e-12, 3e-15);
        assert!(close(found, wanted, 1e-6), "{found} {wanted}");
        // the first interval at its first load
        let found = slope(&index_1, &index_2, &values, 15e-12, 1e-15);
        assert!(close(found, 0.3, 1e-6), "{found}");
        // at a grid slew, the mean of both intervals
        let found = slope(&index_1, &index_2, &values, 20e-12, 1e-15);
        assert!(close(found, (0.3 + 0.3) / 2.0, 1e-6), "{found}");
        let found = slope(&index_1, &index_2, &values, 20e-12, 4e-15);
        assert!(close(found, (0.5 + 0.45) / 2.0, 1e-6), "{found}");
    }
}
