use std::path::{Path, PathBuf};

use kelt::liberty::check::count;
use kelt::liberty::interp::lookup;
use kelt::liberty::{library, read};

const KIT_FOLDER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib";
const CORNERS: [&str; 6] = [
    "fast_1p32V_m40C",
    "fast_1p65V_m40C",
    "slow_1p08V_125C",
    "slow_1p35V_125C",
    "typ_1p20V_25C",
    "typ_1p50V_25C",
];

fn kit_file(corner: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT")
        .expect("PDK_ROOT is not set, and the test reads the kit libraries under it");
    let name = format!("sg13g2_stdcell_{corner}.lib");
    let path = Path::new(&root).join(KIT_FOLDER).join(&name);
    assert!(
        path.is_file(),
        "kit file $PDK_ROOT/{KIT_FOLDER}/{name} is missing"
    );
    path
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs()
}

#[test]
fn every_corner_gives_a_view() {
    for corner in CORNERS {
        let path = kit_file(corner);
        let doc = read(&path).unwrap_or_else(|error| panic!("{error}"));
        let view =
            library(&doc, &path.display().to_string()).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(view.cells.len(), count(&doc).cells, "{corner}");
        assert_eq!(view.name, format!("sg13g2_stdcell_{corner}"));
    }
}

#[test]
fn typ_library_in_si() {
    let path = kit_file("typ_1p20V_25C");
    let doc = read(&path).unwrap_or_else(|error| panic!("{error}"));
    let view = library(&doc, "typ").unwrap_or_else(|error| panic!("{error}"));

    assert_eq!(view.units.time, 1e-9);
    assert_eq!(view.units.capacitance, 1e-12);
    assert_eq!(view.units.current, Some(1e-6));
    assert_eq!(view.units.leakage_power, Some(1e-12));
    assert_eq!(view.thresholds.input_rise, 0.5);
    assert_eq!(view.thresholds.slew_lower_fall, 0.2);
    assert_eq!(view.thresholds.slew_upper_rise, 0.8);
    assert_eq!(view.nom_voltage, Some(1.2));
    assert_eq!(view.operating_conditions[0].temperature, Some(25.0));

    let cell = view.cell("sg13g2_a21o_1").expect("sg13g2_a21o_1");
    assert_eq!(cell.area, Some(12.7008));
    let input = cell.pin("A1").unwrap();
    assert_eq!(input.direction.as_deref(), Some("input"));
    assert!(close(input.capacitance.unwrap(), 0.00271758e-12));
    assert!(close(input.max_transition.unwrap(), 2.5074e-9));
    let output = cell.pin("X").unwrap();
    assert_eq!(output.function.as_deref(), Some("((A1*A2)+B1)"));
    assert!(close(output.max_capacitance.unwrap(), 0.3e-12));

    let timing = &output.timings[0];
    assert_eq!(timing.related_pin, "A1");
    assert_eq!(timing.when.as_deref(), Some("!B1"));
    assert_eq!(timing.sdf_cond.as_deref(), Some("B1 == 1'b0"));
    let rise = &timing.tables[0];
    assert_eq!(
        (rise.kind.as_str(), rise.template.as_str()),
        ("cell_rise", "TIMING_DELAY_7x7ds1")
    );
    assert!(close(rise.index_1[1], 0.0966e-9));
    assert!(close(rise.index_2[1], 0.0234e-12));
    assert!(close(rise.values[0][0], 0.0807687e-9));

    let at_point = lookup(
        &rise.index_1,
        &rise.index_2,
        &rise.values,
        0.0966e-9,
        0.0234e-12,
    );
    assert!(close(at_point, 0.187459e-9));
    // halfway in both axes between 0.0807687, 0.15146, 0.116643 and 0.187459 ns
    let middle = lookup(
        &rise.index_1,
        &rise.index_2,
        &rise.values,
        0.0576e-9,
        0.0122e-12,
    );
    assert!(close(middle, 0.134082675e-9), "{middle}");
}
