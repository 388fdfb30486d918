mod common;

use std::fs;

use kelt::char::arcs::Kind;
use kelt::char::bench::{Context, Point, Series, Stats};
use kelt::char::cell::Cell;
use kelt::char::corner;
use kelt::char::measure::{Edge, Thresholds};
use kelt::spice::{run_all, Job, Simulator};

fn buffer() -> Cell {
    Cell {
        name: "sg13g2_buf_8".into(),
        area: 23.5872,
        ports: vec!["X".into(), "A".into(), "VDD".into(), "VSS".into()],
        inputs: vec!["A".into()],
        outputs: Vec::new(),
    }
}

fn thresholds() -> Thresholds {
    Thresholds {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.2,
        slew_upper_rise: 0.8,
        slew_lower_fall: 0.2,
        slew_upper_fall: 0.8,
        slew_derate: 1.0,
        waveform: None,
    }
}

fn series() -> Series {
    Series {
        cell: "sg13g2_buf_8".into(),
        input: "A".into(),
        output: "X".into(),
        kind: Kind::Combinational,
        state: Vec::new(),
        input_edge: Edge::Rise,
        output_edge: Edge::Rise,
    }
}

fn context<'a>(simulator: &'a Simulator) -> Context<'a> {
    Context {
        simulator,
        corner: corner::find("mos_tt").unwrap(),
        vdd: 1.2,
        temperature: 25.0,
        thresholds: thresholds(),
        template_loads: vec![1e-15, 300e-15],
        workers: 1,
        stats: std::sync::Mutex::new(Stats::default()),
    }
}

#[test]
fn rendered_deck_frees_every_point() {
    common::pdk_root();
    let build = common::scratch("deck-frees");
    let simulator = Simulator::new(&build).unwrap();
    let context = context(&simulator);
    let points: Vec<Point> = [1e-15, 10e-15, 100e-15]
        .iter()
        .map(|&load| Point {
            slew: 18.6e-12,
            load,
            step: 0.2e-12,
            stop: 400e-12,
        })
        .collect();
    let deck = context.arc_deck(&buffer(), &series(), &points).unwrap();

    let lines: Vec<&str> = deck.lines().map(str::trim).collect();
    let transients: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| line.starts_with("tran "))
        .map(|(k, _)| k)
        .collect();
    assert_eq!(transients.len(), points.len());
    for (number, &start) in transients.iter().enumerate() {
        let end = transients.get(number + 1).copied().unwrap_or(lines.len());
        let block = &lines[start..end];
        let last_measure = block
            .iter()
            .rposition(|line| line.starts_with("meas "))
            .expect("point has measurements");
        let destroy = block
            .iter()
            .position(|line| *line == "destroy all")
            .expect("point frees its plot");
        assert!(
            destroy > last_measure,
            "point {number} frees its plot before measuring"
        );
    }
    let _ = fs::remove_dir_all(&build);
}

#[test]
fn one_run_uses_one_thread() {
    common::pdk_root();
    let build = common::scratch("one-thread");
    let simulator = Simulator::new(&build).unwrap();
    let context = context(&simulator);
    let points: Vec<Point> = [100e-15, 1000e-15, 2400e-15]
        .iter()
        .map(|&load| Point {
            slew: 1.263e-9,
            load,
            step: 0.5e-12,
            stop: 5e-9,
        })
        .collect();
    let deck = context.arc_deck(&buffer(), &series(), &points).unwrap();

    let outcomes = run_all(
        &simulator,
        vec![Job {
            label: "one thread".into(),
            deck,
        }],
        1,
        "kelt test",
        "test",
    );
    let outcome = outcomes.into_iter().next().unwrap().unwrap();
    assert!(!outcome.cached);
    let folder = format!("run/{}-w0/.spiceinit", std::process::id());
    let spiceinit = fs::read_to_string(build.join(folder)).unwrap();
    assert_eq!(spiceinit.lines().last(), Some("set num_threads=1"));

    eprintln!(
        "one run: {:.2} s CPU, {:.2} s wall, peak {:.1} MB",
        outcome.cpu_seconds, outcome.wall_seconds, outcome.peak_megabytes
    );
    assert!(
        outcome.cpu_seconds < 1.2 * outcome.wall_seconds,
        "CPU time is well above wall time, so ngspice ran more than one thread"
    );
    assert!(outcome.peak_megabytes > 0.0);
    for k in 0..points.len() {
        assert!(outcome.values.contains_key(&format!("p{k}_tout")));
    }
    let _ = fs::remove_dir_all(&build);
}

#[test]
fn one_deck_takes_one_arc_and_a_disable_one_series() {
    common::pdk_root();
    let build = common::scratch("mixed-deck");
    let simulator = Simulator::new(&build).unwrap();
    let context = context(&simulator);
    let point = Point {
        slew: 18.6e-12,
        load: 1e-15,
        step: 0.2e-12,
        stop: 400e-12,
    };
    let rise = series();
    let fall = Series {
        input_edge: Edge::Fall,
        output_edge: Edge::Fall,
        ..series()
    };
    let deck = context
        .mixed_deck(&buffer(), &[(&rise, point), (&fall, point)])
        .unwrap();
    assert!(deck.contains("alterparam input_start=0\nalterparam input_end=1.2e0"));
    assert!(deck.contains("alterparam input_start=1.2e0\nalterparam input_end=0"));
    assert!(deck.contains("meas tran p1_tout when v(X)=6e-1 fall=1"));

    let other_input = Series {
        input: "B".into(),
        ..series()
    };
    assert!(context
        .mixed_deck(&buffer(), &[(&rise, point), (&other_input, point)])
        .is_err());
    let disable = Series {
        kind: Kind::Disable,
        ..series()
    };
    let disable_fall = Series {
        output_edge: Edge::Fall,
        ..disable.clone()
    };
    assert!(context
        .mixed_deck(&buffer(), &[(&disable, point), (&disable_fall, point)])
        .is_err());
    assert!(context.mixed_deck(&buffer(), &[]).is_err());
    let _ = fs::remove_dir_all(&build);
}
