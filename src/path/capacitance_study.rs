use std::fmt::Write as _;
use std::path::Path;

use super::timed::{self, read_library, Options, Row};
use crate::char::measure::Thresholds;
use crate::char::pins::{Point, Window};
use crate::char::window_copies;
use crate::liberty::view::Library;

// Points whose worst errors lie this close are told apart by the fanout chain.
pub const TIE: f64 = 0.005;
pub const FANOUT_CHAIN: &str = "fanout";

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Standing {
    pub point: Point,
    pub worst: f64,
    pub fanout: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub point: Point,
    pub reason: String,
}

// largest error by size
pub fn worst(rows: &[&Row]) -> Option<f64> {
    rows.iter()
        .map(|row| row.error().abs())
        .max_by(f64::total_cmp)
}

pub fn choose(standings: &[Standing], names: &dyn Fn(Point) -> String) -> Result<Choice, String> {
    if let Some(bad) = standings
        .iter()
        .find(|standing| !(standing.worst.is_finite() && standing.fanout.is_finite()))
    {
        return Err(format!("{} has no finite error", names(bad.point)));
    }
    let best = standings
        .iter()
        .min_by(|a, b| a.worst.total_cmp(&b.worst))
        .ok_or("no copy was timed")?;
    let close: Vec<&Standing> = standings
        .iter()
        .filter(|standing| standing.worst - best.worst <= TIE)
        .collect();
    if close.len() == 1 {
        return Ok(Choice {
            point: best.point,
            reason: format!(
                "{} has the smallest worst error, {:.2}%, and no other copy lies within {:.1} points of it",
                names(best.point),
                best.worst * 100.0,
                TIE * 100.0
            ),
        });
    }
    let chosen = close
        .iter()
        .min_by(|a, b| {
            a.fanout
                .total_cmp(&b.fanout)
                .then(a.worst.total_cmp(&b.worst))
        })
        .expect("close holds the best window");
    let others: Vec<String> = close
        .iter()
        .filter(|standing| standing.point != chosen.point)
        .map(|standing| {
            format!(
                "{} ({:.2}% worst, {:.2}% on the fanout chain)",
                names(standing.point),
                standing.worst * 100.0,
                standing.fanout * 100.0
            )
        })
        .collect();
    Ok(Choice {
        point: chosen.point,
        reason: format!(
            "{} ({:.2}% worst, {:.2}% on the fanout chain) lies within {:.1} points of {} and has the smaller error on the fanout chain",
            names(chosen.point),
            chosen.worst * 100.0,
            chosen.fanout * 100.0,
            TIE * 100.0,
            others.join(" and ")
        ),
    })
}

pub fn stand(point: Point, rows: &[Row]) -> Result<Standing, String> {
    let all: Vec<&Row> = rows.iter().collect();
    let fanout: Vec<&Row> = rows
        .iter()
        .filter(|row| row.chain == FANOUT_CHAIN)
        .collect();
    Ok(Standing {
        point,
        worst: worst(&all).ok_or("no path was timed")?,
        fanout: worst(&fanout).ok_or_else(|| {
            format!("no path of the {FANOUT_CHAIN} chain was timed, so a tie cannot be settled")
        })?,
    })
}

// input pins with their rise and fall capacitance in farads
fn input_pins(library: &Library, file: &Path) -> Result<Vec<(String, f64, f64)>, String> {
    let mut found = Vec::new();
    for cell in &library.cells {
        for pin in &cell.pins {
            if pin.direction.as_deref() != Some("input") {
                continue;
            }
            let (Some(rise), Some(fall)) = (pin.rise_capacitance, pin.fall_capacitance) else {
                return Err(format!(
                    "{}:{}: input {} of {} has no rise_capacitance and fall_capacitance",
                    file.display(),
                    pin.line,
                    pin.name,
                    cell.name
                ));
            };
            found.push((format!("{} {}", cell.name, pin.name), rise, fall));
        }
    }
    Ok(found)
}

struct Timed {
    point: Point,
    pins: Vec<(String, f64, f64)>,
    rows: Vec<Row>,
}

pub struct Summary {
    pub choice: Choice,
    pub standings: Vec<Standing>,
    pub report: String,
}

pub fn run(options: &Options) -> Result<Summary, String> {
    let folder = options
        .library
        .parent()
        .map(Path::to_path_buf)
        .unwrap_or_default();
    let mut timed = Vec::new();
    for (point, copy) in window_copies(&folder, &options.library)? {
        let library = read_library(&copy)?;
        let pins = input_pins(&library, &copy)?;
        let summary = timed::run(&timed::Options {
            library: copy.clone(),
            corner: options.corner.clone(),
            chains: options.chains.clone(),
            report: copy.with_extension("paths.txt"),
            build: options.build.clone(),
            workers: options.workers,
            kit_library: None,
        })?;
        timed.push(Timed {
            point,
            pins,
            rows: summary.rows,
        });
    }
    let thresholds = read_library(&options.library)?.thresholds;
    let names = |point: Point| point.describe(&thresholds);

    // every copy times the same chains against the same ngspice runs
    let first = &timed[0];
    for other in &timed[1..] {
        let same = other.rows.len() == first.rows.len()
            && other.rows.iter().zip(&first.rows).all(|(a, b)| {
                a.chain == b.chain
                    && a.input_edge == b.input_edge
                    && a.slew == b.slew
                    && (a.spice - b.spice).abs() < 1e-15
            });
        if !same {
            return Err(format!(
                "the copies of {} and {} were not timed against the same ngspice delays",
                names(first.point),
                names(other.point)
            ));
        }
        if other
            .pins
            .iter()
            .map(|pin| &pin.0)
            .ne(first.pins.iter().map(|pin| &pin.0))
        {
            return Err(format!(
                "the copies of {} and {} hold different input pins",
                names(first.point),
                names(other.point)
            ));
        }
    }

    let standings = timed
        .iter()
        .map(|item| stand(item.point, &item.rows))
        .collect::<Result<Vec<_>, _>>()?;
    let choice = choose(&standings, &names)?;
    let report = render(options, &timed, &standings, &choice, &thresholds);
    crate::files::write_atomically(&options.report, &report)?;
    Ok(Summary {
        choice,
        standings,
        report,
    })
}

fn render(
    options: &Options,
    timed: &[Timed],
    standings: &[Standing],
    choice: &Choice,
    thresholds: &Thresholds,
) -> String {
    let mut text = String::new();
    let chains: Vec<String> = options
        .chains
        .iter()
        .map(|chain| chain.display().to_string())
        .collect();
    let _ = writeln!(
        text,
        "Generated by kelt capacitance-study --lib {} --corner {} {}, from the copies that kelt char --window-copies wrote beside the library. Do not edit.\n",
        options.library.display(),
        options.corner,
        chains.join(" ")
    );
    let _ = writeln!(text, "library        {}", options.library.display());
    let _ = writeln!(text, "corner         {}", options.corner);
    let by_slew: Vec<&[Timed]> = timed.chunks(Window::ALL.len()).collect();
    let slews: Vec<String> = by_slew
        .iter()
        .map(|group| format!("{:.4}", group[0].point.slew * 1e9))
        .collect();
    let _ = writeln!(text, "slews ns       {}", slews.join(" "));
    for (k, window) in Window::ALL.iter().enumerate() {
        let _ = writeln!(
            text,
            "window {}       {} ({})",
            k + 1,
            window.describe(thresholds),
            window.tag()
        );
    }
    let count = Window::ALL.len();

    let _ = writeln!(
        text,
        "\ninput capacitance of each copy, rise and fall in fF, window 1 to {count}"
    );
    for group in &by_slew {
        let _ = writeln!(text, "slew {:.4} ns", group[0].point.slew * 1e9);
        for (k, (pin, _, _)) in group[0].pins.iter().enumerate() {
            let _ = write!(text, "{pin:<24}");
            for item in group.iter() {
                let (_, rise, fall) = item.pins[k];
                let _ = write!(text, " {:>7.3} {:>7.3}", rise * 1e15, fall * 1e15);
            }
            let _ = writeln!(text);
        }
    }

    let chosen = by_slew
        .iter()
        .find(|group| group.iter().any(|item| item.point == choice.point))
        .copied()
        .unwrap_or(by_slew[0]);
    let _ = writeln!(
        text,
        "\nerror of OpenSTA against ngspice at the chosen slew, {:.4} ns, window 1 to {count}\nchain              input   slew ns   ngspice ps",
        chosen[0].point.slew * 1e9
    );
    for (k, row) in chosen[0].rows.iter().enumerate() {
        let _ = write!(
            text,
            "{:<18} {:<6} {:>9.4} {:>12.2}",
            row.chain,
            row.input_edge.word(),
            row.slew * 1e9,
            row.spice * 1e12
        );
        for item in chosen.iter() {
            let _ = write!(text, " {:>7.2}%", item.rows[k].error() * 100.0);
        }
        let _ = writeln!(text);
    }

    let _ = writeln!(
        text,
        "\nslew ns   window                                        worst   fanout   range"
    );
    for (item, standing) in timed.iter().zip(standings) {
        let least = item
            .rows
            .iter()
            .map(Row::error)
            .min_by(f64::total_cmp)
            .unwrap_or(f64::NAN);
        let most = item
            .rows
            .iter()
            .map(Row::error)
            .max_by(f64::total_cmp)
            .unwrap_or(f64::NAN);
        let _ = writeln!(
            text,
            "{:<9.4} {:<44} {:>6.2}%  {:>6.2}%   {:+.2}% to {:+.2}%",
            item.point.slew * 1e9,
            item.point.window.describe(thresholds),
            standing.worst * 100.0,
            standing.fanout * 100.0,
            least * 100.0,
            most * 100.0
        );
    }
    let _ = writeln!(
        text,
        "\nchosen         {}",
        choice.point.describe(thresholds)
    );
    let _ = writeln!(text, "reason         {}", choice.reason);
    let _ = writeln!(
        text,
        "kelt char writes {}",
        Point::WRITTEN.describe(thresholds)
    );
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(point: Point) -> String {
        format!("{} at {} ns", point.window.tag(), point.slew * 1e9)
    }

    fn at(nanoseconds: f64, window: Window) -> Point {
        Point {
            slew: nanoseconds * 1e-9,
            window,
        }
    }

    fn standing(point: Point, worst: f64, fanout: f64) -> Standing {
        Standing {
            point,
            worst,
            fanout,
        }
    }

    #[test]
    fn the_smaller_worst_error_wins_in_either_order() {
        let whole = standing(at(0.174, Window::WholeEdge), 0.0828, 0.03);
        let slew = standing(at(0.174, Window::SlewEnd), 0.0455, 0.04);
        for order in [[whole, slew], [slew, whole]] {
            assert_eq!(
                choose(&order, &names).unwrap().point,
                at(0.174, Window::SlewEnd)
            );
        }

        // two weights of the mean at one slew
        let even = standing(at(0.3294, Window::DelayAndSlew(50)), 0.1126, 0.0378);
        let weighted = standing(at(0.3294, Window::DelayAndSlew(65)), 0.0936, 0.0147);
        for order in [[even, weighted], [weighted, even]] {
            let choice = choose(&order, &names).unwrap();
            assert_eq!(choice.point, at(0.3294, Window::DelayAndSlew(65)));
            assert!(
                choice.reason.contains("delay_and_slew_65"),
                "{}",
                choice.reason
            );
        }

        // the same window at two slews
        let fast = standing(at(0.0966, Window::DelayAndSlew(50)), 0.1040, 0.02);
        let slow = standing(at(0.3294, Window::DelayAndSlew(50)), 0.0952, 0.03);
        for order in [[fast, slow], [slow, fast]] {
            let choice = choose(&order, &names).unwrap();
            assert_eq!(choice.point, at(0.3294, Window::DelayAndSlew(50)));
            assert!(choice.reason.contains("0.3294"), "{}", choice.reason);
        }
    }

    #[test]
    fn a_tie_inside_half_a_point_goes_to_the_fanout_chain() {
        let slew = standing(at(0.174, Window::SlewEnd), 0.0500, 0.045);
        let delay = standing(at(0.0966, Window::DelayThreshold), 0.0549, 0.020);
        for order in [[slew, delay], [delay, slew]] {
            let choice = choose(&order, &names).unwrap();
            assert_eq!(choice.point, at(0.0966, Window::DelayThreshold));
            assert!(choice.reason.contains("fanout"), "{}", choice.reason);
        }

        // just past half a point the worst error decides
        let delay = standing(at(0.0966, Window::DelayThreshold), 0.0551, 0.020);
        for order in [[slew, delay], [delay, slew]] {
            assert_eq!(
                choose(&order, &names).unwrap().point,
                at(0.174, Window::SlewEnd)
            );
        }
    }

    fn row(chain: &str, sta: f64) -> Row {
        Row {
            chain: chain.to_string(),
            slew: 0.0186e-9,
            input_edge: crate::char::measure::Edge::Rise,
            output_edge: crate::char::measure::Edge::Fall,
            sta,
            spice: 100.0,
            spice_half_step: 100.0,
            kit: None,
        }
    }

    #[test]
    fn the_worst_error_is_the_largest_by_size_in_either_order() {
        let point = at(0.174, Window::DelayThreshold);
        let fast = row("fanout", 93.5);
        let slow = row("five", 103.33);
        for rows in [[fast.clone(), slow.clone()], [slow.clone(), fast.clone()]] {
            let standing = stand(point, &rows).unwrap();
            assert!((standing.worst - 0.065).abs() < 1e-12);
            assert!((standing.fanout - 0.065).abs() < 1e-12);
        }
        let standing = stand(point, &[row("fanout", 101.0), slow]).unwrap();
        assert!((standing.worst - 0.0333).abs() < 1e-12);
        assert!((standing.fanout - 0.01).abs() < 1e-12);
    }

    #[test]
    fn rows_without_the_fanout_chain_or_any_path_fail() {
        let point = at(0.174, Window::SlewEnd);
        let error = stand(point, &[row("five", 103.0)]).unwrap_err();
        assert!(error.contains("fanout"), "{error}");
        assert!(stand(point, &[]).is_err());
    }

    // a folder holding the named copies as empty files, and the study's error on it
    fn study_error(label: &str, names: &[&str]) -> String {
        let folder =
            std::env::temp_dir().join(format!("kelt-study-{label}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        for name in names {
            std::fs::write(folder.join(name), "").unwrap();
        }
        let options = Options {
            library: folder.join("kelt_mos_tt.lib"),
            corner: "mos_tt".to_string(),
            chains: Vec::new(),
            report: folder.join("study.txt"),
            build: folder.join("build"),
            workers: Some(1),
            kit_library: None,
        };
        let error = run(&options).err().expect("no study runs on these copies");
        assert!(!options.report.exists());
        std::fs::remove_dir_all(&folder).unwrap();
        error
    }

    #[test]
    fn a_missing_or_garbled_copy_fails_with_its_file() {
        let error = study_error("none", &[]);
        assert!(error.contains("no copy of kelt_mos_tt.lib"), "{error}");

        let error = study_error(
            "missing",
            &[
                "kelt_mos_tt.slew_end.174ps.lib",
                "kelt_mos_tt.delay_threshold.174ps.lib",
                "kelt_mos_tt.delay_and_slew_50.174ps.lib",
            ],
        );
        assert!(
            error.contains("kelt_mos_tt.whole_edge.174ps.lib is missing"),
            "{error}"
        );

        let error = study_error("slew", &["kelt_mos_tt.whole_edge.fastps.lib"]);
        assert!(
            error.contains(
                "no slew in picoseconds in the name of kelt_mos_tt.whole_edge.fastps.lib"
            ),
            "{error}"
        );

        let error = study_error("window", &["kelt_mos_tt.middle.174ps.lib"]);
        assert!(error.contains("no capacitance window"), "{error}");
    }

    #[test]
    fn no_copy_or_a_copy_without_an_error_fails() {
        assert!(choose(&[], &names).is_err());
        let slew = standing(at(0.174, Window::SlewEnd), 0.05, 0.04);
        let broken = standing(at(0.174, Window::WholeEdge), f64::NAN, 0.03);
        assert!(choose(&[slew, broken], &names).is_err());
    }
}
