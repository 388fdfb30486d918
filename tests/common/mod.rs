#![allow(dead_code)]

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use kelt::char::measure::Edge;
use kelt::liberty::view::Library;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn kelt() -> Command {
    Command::new(env!("CARGO_BIN_EXE_kelt"))
}

pub fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kelt-test-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn pdk_root() -> PathBuf {
    let root = std::env::var("PDK_ROOT")
        .expect("PDK_ROOT is not set, and this test reads the ihp-sg13g2 kit under it");
    let root = PathBuf::from(root);
    assert!(
        root.join("ihp-sg13g2").is_dir(),
        "$PDK_ROOT/ihp-sg13g2 is missing"
    );
    root
}

// Runs a deck of tests/cases/spice in a folder of its own with the kit's .spiceinit beside it.
pub fn ngspice(deck: &str) -> BTreeMap<String, f64> {
    ngspice_with(deck, &[])
}

// Each {{name}} of the deck is replaced by its text, such as a capacitance or a list of PWL points.
pub fn ngspice_with(deck: &str, texts: &[(&str, String)]) -> BTreeMap<String, f64> {
    ngspice_in(deck.trim_end_matches(".sp"), deck, texts)
}

// As ngspice_with, in a scratch folder of the given name, so that runs of one deck may go on
// side by side.
pub fn ngspice_in(name: &str, deck: &str, texts: &[(&str, String)]) -> BTreeMap<String, f64> {
    let root = pdk_root();
    let folder = scratch(name);
    let spiceinit =
        fs::read_to_string(root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit")).unwrap();
    fs::write(
        folder.join(".spiceinit"),
        format!("{spiceinit}\nset num_threads=1\n"),
    )
    .unwrap();
    let mut text = fs::read_to_string(self::root().join("tests/cases/spice").join(deck)).unwrap();
    for (name, value) in texts {
        text = text.replace(&format!("{{{{{name}}}}}"), value);
    }
    assert!(
        !text.contains("{{"),
        "{deck} has a placeholder without a value"
    );
    fs::write(folder.join(deck), text).unwrap();
    let output: Output = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(&folder)
        .env("PDK", "ihp-sg13g2")
        .env("PDK_ROOT", &root)
        .output()
        .expect("ngspice must be on PATH");
    assert!(output.status.success(), "ngspice failed on {deck}");
    let values = kelt::spice::output::parse_values(&String::from_utf8_lossy(&output.stdout));
    let _ = fs::remove_dir_all(&folder);
    values
}

// a kit cell as kelt reads it at mos_tt, with the text of the kit netlist
pub fn kit_cell(name: &str) -> (kelt::char::cell::Cell, String) {
    let corner = kelt::char::corner::find("mos_tt").unwrap();
    let files = kelt::char::cell::KitFiles::new(&pdk_root().join("ihp-sg13g2"), corner.kit_liberty);
    let kit_doc = kelt::liberty::read(&files.liberty).unwrap();
    let kit = kelt::liberty::library(&kit_doc, "kit").unwrap();
    let lef = fs::read_to_string(&files.lef).unwrap();
    let netlist = fs::read_to_string(&files.netlist).unwrap();
    let cell = kelt::char::cell::describe(&kit, "kit", (&lef, "lef"), (&netlist, "netlist"), name)
        .unwrap();
    (cell, netlist)
}

pub fn sample() -> Library {
    let path = root().join("samples/kelt_mos_tt.lib");
    let document = kelt::liberty::read(&path).unwrap_or_else(|error| panic!("{error}"));
    kelt::liberty::library(&document, &path.display().to_string())
        .unwrap_or_else(|error| panic!("{error}"))
}

pub fn without(path: &Path) -> bool {
    !path.exists()
}

const VDD: f64 = 1.2;

// The shape of an input edge as the share of its swing made at each time, in any time unit.
pub struct Shape {
    shares: Vec<f64>,
    times: Vec<f64>,
}

impl Shape {
    pub fn ramp() -> Shape {
        Shape {
            shares: vec![0.0, 1.0],
            times: vec![0.0, 1.0],
        }
    }

    pub fn waveform(library: &Library) -> Shape {
        let waveform = library
            .thresholds
            .waveform
            .as_ref()
            .expect("the library has no normalized_driver_waveform");
        Shape {
            shares: waveform.shares.clone(),
            times: waveform.times.clone(),
        }
    }

    pub fn time_at(&self, share: f64) -> f64 {
        let upper = (1..self.shares.len())
            .find(|&k| self.shares[k] >= share)
            .unwrap_or(self.shares.len() - 1);
        let (s0, s1) = (self.shares[upper - 1], self.shares[upper]);
        let (t0, t1) = (self.times[upper - 1], self.times[upper]);
        t0 + (t1 - t0) * (share - s0) / (s1 - s0)
    }

    // The shape is stretched so that the library's slew thresholds lie slew times derate apart,
    // as signoff scales it.
    fn stretch(&self, library: &Library, edge: Edge, slew: f64) -> f64 {
        let thresholds = &library.thresholds;

        // a falling edge mirrors the rising one, so its levels count the swing made
        let (lower, upper) = match edge {
            Edge::Rise => (thresholds.slew_lower_rise, thresholds.slew_upper_rise),
            Edge::Fall => (
                1.0 - thresholds.slew_upper_fall,
                1.0 - thresholds.slew_lower_fall,
            ),
        };
        slew * thresholds.slew_derate / (self.time_at(upper) - self.time_at(lower)).abs()
    }

    // The PWL points in seconds and volts of an edge that holds its first level from time 0 and
    // begins at `start`.
    pub fn pwl(&self, library: &Library, edge: Edge, slew: f64, start: f64) -> String {
        let stretch = self.stretch(library, edge, slew);
        let volts = |share: f64| match edge {
            Edge::Rise => VDD * share,
            Edge::Fall => VDD * (1.0 - share),
        };

        let mut points = vec![format!("0 {:e}", volts(0.0))];
        for (time, share) in self.times.iter().zip(&self.shares) {
            let at = start + (time - self.times[0]) * stretch;
            points.push(format!("{at:e} {:e}", volts(*share)));
        }
        points.join(" ")
    }

    // The time at which an edge built as `pwl` builds it has made `share` of its swing.
    pub fn crossing(
        &self,
        library: &Library,
        edge: Edge,
        slew: f64,
        start: f64,
        share: f64,
    ) -> f64 {
        start + (self.time_at(share) - self.times[0]) * self.stretch(library, edge, slew)
    }
}

// A point of sg13g2_inv_1 from A to Y at one slew and load, with its step and stop time from the
// committed library's tables as kelt sigma takes them.
pub fn inverter_point(
    output_edge: Edge,
    slew: f64,
    load: f64,
    change: kelt::sigma::mc::Change,
) -> kelt::sigma::mc::SamplePoint {
    let library = sample();
    let timing = &library
        .cell("sg13g2_inv_1")
        .unwrap()
        .pin("Y")
        .unwrap()
        .timings[0];
    let (delay_kind, transition_kind) = match output_edge {
        Edge::Rise => ("cell_rise", "rise_transition"),
        Edge::Fall => ("cell_fall", "fall_transition"),
    };
    let look = |kind: &str| {
        let table = timing
            .tables
            .iter()
            .find(|table| table.kind == kind)
            .unwrap();
        kelt::liberty::interp::lookup(&table.index_1, &table.index_2, &table.values, slew, load)
    };
    let (delay, transition) = (look(delay_kind), look(transition_kind));
    let input_edge = output_edge.opposite();
    kelt::sigma::mc::SamplePoint {
        kind: kelt::char::arcs::Kind::Combinational,
        input: "A".to_string(),
        output: "Y".to_string(),
        state: Vec::new(),
        input_edge,
        output_edge,
        slew,
        load,
        step: kelt::char::engine::policy_step(transition),
        stop: kelt::char::engine::policy_stop(
            &library.thresholds,
            input_edge,
            slew,
            delay,
            transition,
        ),
        change,
    }
}
