mod common;

use kelt::liberty::waveform::Waveform;

fn waveform_of(name: &str) -> Waveform {
    let path = common::root().join("samples").join(name);
    let document = kelt::liberty::read(&path).unwrap_or_else(|error| panic!("{error}"));
    let library = kelt::liberty::library(&document, &path.display().to_string())
        .unwrap_or_else(|error| panic!("{error}"));
    library
        .thresholds
        .waveform
        .unwrap_or_else(|| panic!("{name} has no normalized_driver_waveform"))
}

#[test]
fn the_sample_waveform_spans_its_slew_between_the_thresholds() {
    let waveform = waveform_of("kelt_mos_tt.lib");
    assert!((waveform.slew - 0.0966e-9).abs() < 1e-15);
    let between = waveform.time_at(0.8) - waveform.time_at(0.2);
    assert!(
        (between / waveform.slew - 1.0).abs() <= 1e-3,
        "20% to 80% takes {between:e} s against an index of {:e} s",
        waveform.slew
    );
    assert_eq!(waveform.shares.first(), Some(&0.0));
    assert_eq!(waveform.shares.last(), Some(&1.0));
    assert!(waveform.times.windows(2).all(|pair| pair[1] > pair[0]));

    // the rising output of sg13g2_inv_1, whose 80% to 90% part is about a third of its slew
    let tail = (waveform.time_at(0.9) - waveform.time_at(0.8)) / waveform.slew;
    assert!(
        (0.3..0.37).contains(&tail),
        "80% to 90% over the slew is {tail}"
    );
}

#[test]
fn every_committed_library_carries_the_same_waveform() {
    let first = waveform_of("kelt_mos_tt.lib");
    for name in [
        "kelt_mos_tt_buf_8_lvf.lib",
        "kelt_mos_tt_inv_1_lvf.lib",
        "kelt_mos_tt_chain_lvf.lib",
    ] {
        let found = waveform_of(name);
        assert_eq!(
            (&found.shares, &found.times, found.slew),
            (&first.shares, &first.times, first.slew),
            "{name}"
        );
    }
}

// The char report of the committed sample gives 22.203 fF as the load at which the rising
// output of sg13g2_inv_1 has a slew of 0.0966 ns. A deck written apart from kelt's template
// drives it there, and each part of its edge over the 20% to 80% time must match the table's
// within 1%. The falling output's tail, 80% to 90% in 0.283 of the slew against 0.339, fails.
#[test]
fn a_second_deck_of_the_driver_gives_the_table_shape() {
    let waveform = waveform_of("kelt_mos_tt.lib");
    let values = common::ngspice_with("inv1_driver_edge.sp", &[("load", "22.203f".to_string())]);
    let slew = values["t80"] - values["t20"];
    assert!(
        (slew / waveform.slew - 1.0).abs() < 0.005,
        "the deck's slew is {slew:e} s against {:e} s",
        waveform.slew
    );
    let table_slew = waveform.time_at(0.8) - waveform.time_at(0.2);
    for (from, to, name_from, name_to) in [
        (0.2, 0.5, "t20", "t50"),
        (0.8, 0.9, "t80", "t90"),
        (0.9, 0.98, "t90", "t98"),
    ] {
        let table = (waveform.time_at(to) - waveform.time_at(from)) / table_slew;
        let deck = (values[name_to] - values[name_from]) / slew;
        eprintln!("{from} to {to} of the swing over the slew: table {table:.4}, deck {deck:.4}");
        assert!(
            (table - deck).abs() < 0.01,
            "{from} to {to}: table {table}, deck {deck}"
        );
    }
}
