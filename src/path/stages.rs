use super::sigma::{
    check_plain, pin_capacitance, ratio_text, timing_type, variance, Arc, Lookup, PathDelay,
};
use crate::char::measure::Edge;
use crate::liberty::unquote;
use crate::liberty::view::{Cell, Library, Pin, Timing};

// The fixed point of an arc driving a copy of itself is reached where one more pass through the
// copies moves the slew by less than this share.
pub const SETTLED_SHARE: f64 = 0.001;
pub const MOST_STEPS: usize = 50;

// where the copies are read: the slew that the arc passes to a copy of itself, or a point given
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Place {
    FixedPoint,
    Given { slew: f64, load: f64 },
}

// One stage kind of the chain: a rising or falling output, at its input slew and load. An
// inverting arc has two kinds that alternate, any other arc one.
#[derive(Clone, Debug, PartialEq)]
pub struct Kind {
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub lookup: Lookup,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Settling {
    Given,
    Settled(usize),
    NotSettled(usize),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Copies {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub when: Option<String>,
    pub kinds: Vec<Kind>,
    pub settling: Settling,
    pub path: PathDelay,
}

// A group that kelt pathsigma does not chain to itself, with the reason.
#[derive(Clone, Debug, PartialEq)]
pub struct Unchained {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub reason: String,
}

pub enum Line {
    Copies(Copies),
    Unchained(Unchained),
}

fn has_sigma(timing: &Timing) -> bool {
    timing
        .tables
        .iter()
        .any(|table| table.kind.starts_with("ocv_sigma_"))
}

fn inverting(timing: &Timing) -> Option<bool> {
    match timing.timing_sense.as_deref().map(unquote).as_deref() {
        Some("positive_unate") => Some(false),
        Some("negative_unate") => Some(true),
        _ => None,
    }
}

// The copies of an arc at one input edge. Each stage is loaded by the next copy's input pin for
// the edge it receives, and the last by the same. Stage k takes kind k mod the kinds' count.
#[allow(clippy::too_many_arguments)]
fn copies(
    library: &Library,
    file: &str,
    cell: &Cell,
    pin: &Pin,
    timing: &Timing,
    input: &Pin,
    input_edge: Edge,
    stages: usize,
    rho: f64,
    place: Place,
) -> Result<Copies, String> {
    let invert = inverting(timing).expect("a unate group");
    let edges: Vec<(Edge, Edge)> = if invert {
        vec![
            (input_edge, input_edge.opposite()),
            (input_edge.opposite(), input_edge),
        ]
    } else {
        vec![(input_edge, input_edge)]
    };
    let related_pin = unquote(&timing.related_pin);
    let arcs: Vec<Arc> = edges
        .iter()
        .map(|(_, output_edge)| Arc {
            cell,
            pin,
            timing,
            edge: *output_edge,
        })
        .collect();
    let mut loads = Vec::with_capacity(edges.len());
    for (_, output_edge) in &edges {
        let load = match place {
            Place::Given { load, .. } => load,
            Place::FixedPoint => pin_capacitance(input, *output_edge).ok_or_else(|| {
                format!(
                    "{file}:{}: {} {related_pin} has no capacitance for a copy to load",
                    input.line, cell.name
                )
            })?,
        };
        loads.push(load);
    }

    // one pass through the kinds carries the slew back to the first kind's input
    let pass = |slew: f64| -> Result<Vec<f64>, String> {
        let mut slews = vec![slew];
        for (arc, load) in arcs.iter().zip(&loads) {
            let next = arc
                .lookup(library, file, *slews.last().unwrap(), *load)?
                .transition;
            slews.push(next);
        }
        Ok(slews)
    };
    let (slews, settling) = match place {
        Place::Given { slew, .. } => (vec![slew; edges.len()], Settling::Given),
        Place::FixedPoint => {
            let first = arcs[0]
                .first_slew(library, file)
                .map_err(|error| format!("{}: {error}", arcs[0].label()))?;
            let mut slew = first;
            let mut settling = Settling::NotSettled(MOST_STEPS);
            for step in 1..=MOST_STEPS {
                let next = *pass(slew)?.last().unwrap();
                let done = settled(slew, next);
                slew = next;
                if done {
                    settling = Settling::Settled(step);
                    break;
                }
            }
            let mut slews = pass(slew)?;
            slews.pop();
            (slews, settling)
        }
    };

    let mut kinds = Vec::with_capacity(edges.len());
    for (((arc, (input_edge, output_edge)), slew), load) in
        arcs.iter().zip(&edges).zip(&slews).zip(&loads)
    {
        kinds.push(Kind {
            input_edge: *input_edge,
            output_edge: *output_edge,
            slew: *slew,
            load: *load,
            lookup: arc.lookup(library, file, *slew, *load)?,
        });
    }
    let path = path_of(&kinds, stages, rho);
    Ok(Copies {
        cell: cell.name.clone(),
        pin: pin.name.clone(),
        related_pin,
        when: timing.when.as_deref().map(unquote),
        kinds,
        settling,
        path,
    })
}

// a pass that moves the slew by less than SETTLED_SHARE of its new value
pub fn settled(before: f64, after: f64) -> bool {
    (after - before).abs() < SETTLED_SHARE * after.abs()
}

// N stages taking the kinds in turn, with one correlation between every pair
pub fn path_of(kinds: &[Kind], stages: usize, rho: f64) -> PathDelay {
    let sigmas: Vec<f64> = (0..stages)
        .map(|k| kinds[k % kinds.len()].lookup.delay_sigma)
        .collect();
    let mean = (0..stages)
        .map(|k| kinds[k % kinds.len()].lookup.delay)
        .sum();
    PathDelay {
        mean,
        sigma: variance(&sigmas, rho).max(0.0).sqrt(),
    }
}

// Every group with sigma tables, for each input edge, in the library's order, narrowed to a cell
// and an input pin where they are given.
#[allow(clippy::too_many_arguments)]
pub fn every_arc(
    library: &Library,
    file: &str,
    stages: usize,
    rho: f64,
    cell_name: Option<&str>,
    related_pin: Option<&str>,
    place: Place,
) -> Result<Vec<Line>, String> {
    check_plain(stages, rho, 0.0)?;
    let mut lines = Vec::new();
    for cell in &library.cells {
        if cell_name.is_some_and(|name| name != cell.name) {
            continue;
        }
        for pin in &cell.pins {
            for timing in pin.timings.iter().filter(|timing| has_sigma(timing)) {
                let related = unquote(&timing.related_pin);
                if related_pin.is_some_and(|name| name != related) {
                    continue;
                }
                let unchained = |reason: String| {
                    Line::Unchained(Unchained {
                        cell: cell.name.clone(),
                        pin: pin.name.clone(),
                        related_pin: related.clone(),
                        reason,
                    })
                };
                let kind = timing_type(timing);
                if kind != "combinational" {
                    lines.push(unchained(format!(
                        "a {kind} group, whose output does not drive a copy of its input"
                    )));
                    continue;
                }
                if inverting(timing).is_none() {
                    lines.push(unchained(format!(
                        "timing_sense {} gives no output edge for each input edge",
                        timing.timing_sense.as_deref().unwrap_or("none")
                    )));
                    continue;
                }
                let input = cell.pin(&related).ok_or_else(|| {
                    format!("{file}:{}: {} has no pin {related}", timing.line, cell.name)
                })?;
                for input_edge in [Edge::Rise, Edge::Fall] {
                    lines.push(Line::Copies(copies(
                        library, file, cell, pin, timing, input, input_edge, stages, rho, place,
                    )?));
                }
            }
        }
    }
    if lines.is_empty() {
        return Err(format!(
            "{file}: no timing group with sigma tables{}{}",
            cell_name
                .map(|name| format!(" in cell {name}"))
                .unwrap_or_default(),
            related_pin
                .map(|name| format!(" from pin {name}"))
                .unwrap_or_default()
        ));
    }
    Ok(lines)
}

pub fn report(file: &str, stages: usize, rho: f64, place: Place, lines: &[Line]) -> String {
    let mut text = format!(
        "library           {file}\nstages            {stages}\nrho               {rho}\nslew and load     {}\n\n",
        match place {
            Place::FixedPoint => format!(
                "the fixed point of each arc driving a copy of itself, loaded by the copy's input pin, from the first slew index until a pass moves the slew by less than {}% (at most {MOST_STEPS} passes)",
                SETTLED_SHARE * 100.0
            ),
            Place::Given { slew, load } =>
                format!("{:.6} ns and {:.6} pF for every stage", slew * 1e9, load * 1e12),
        }
    );
    // the when column fits the longest condition, such as that of a group of one side state
    let width = lines
        .iter()
        .filter_map(|line| match line {
            Line::Copies(copies) => copies.when.as_ref().map(String::len),
            Line::Unchained(_) => None,
        })
        .fold(5, usize::max);
    text.push_str(&format!(
        "{:<17} {:<11} {:<width$} {:<20} {:>13} {:>11} {:>15} {:>15} {:>12} {:>13} {:>15}  slew\n",
        "cell",
        "arc",
        "when",
        "edges",
        "slew ns",
        "load fF",
        "stage delay ps",
        "stage sigma ps",
        "path mean ps",
        "path sigma ps",
        "sigma over mean"
    ));
    for line in lines {
        match line {
            Line::Copies(copies) => {
                let join = |value: &dyn Fn(&Kind) -> String| {
                    copies.kinds.iter().map(value).collect::<Vec<_>>().join("/")
                };
                let edges = match copies.kinds.as_slice() {
                    [one] => format!("{} to {}", one.input_edge.word(), one.output_edge.word()),
                    [first, second] => format!(
                        "{} to {} to {}",
                        first.input_edge.word(),
                        first.output_edge.word(),
                        second.output_edge.word()
                    ),
                    _ => String::new(),
                };
                text.push_str(&format!(
                    "{:<17} {:<11} {:<width$} {:<20} {:>13} {:>11} {:>15} {:>15} {:>12.3} {:>13.4} {:>15}  {}\n",
                    copies.cell,
                    format!("{} to {}", copies.related_pin, copies.pin),
                    copies.when.as_deref().unwrap_or("-"),
                    edges,
                    join(&|kind| format!("{:.4}", kind.slew * 1e9)),
                    join(&|kind| format!("{:.3}", kind.load * 1e15)),
                    join(&|kind| format!("{:.3}", kind.lookup.delay * 1e12)),
                    join(&|kind| format!("{:.4}", kind.lookup.delay_sigma * 1e12)),
                    copies.path.mean * 1e12,
                    copies.path.sigma * 1e12,
                    ratio_text(copies.path.sigma, copies.path.mean),
                    match copies.settling {
                        Settling::Given => "given".to_string(),
                        Settling::Settled(steps) => format!("settled in {steps}"),
                        Settling::NotSettled(steps) => format!("not settled after {steps}"),
                    }
                ));
            }
            Line::Unchained(unchained) => text.push_str(&format!(
                "{:<17} {:<11} not chained: {}\n",
                unchained.cell,
                format!("{} to {}", unchained.related_pin, unchained.pin),
                unchained.reason
            )),
        }
    }
    text.push_str("\nAn inverting arc alternates two stage kinds, given as first/second. Stage sigma is sqrt((early^2 + late^2) / 2) of the delay's ocv_sigma tables.\n");
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn settled_just_inside_and_past_a_tenth_of_a_percent() {
        // a tenth of a percent of the new value 100 is 0.1, from below and from above
        assert!(settled(99.9001, 100.0));
        assert!(!settled(99.8999, 100.0));
        assert!(settled(100.0999, 100.0));
        assert!(!settled(100.1001, 100.0));
    }

    fn kind(delay: f64, sigma: f64) -> Kind {
        Kind {
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            slew: 0.0,
            load: 0.0,
            lookup: Lookup {
                delay,
                transition: 0.0,
                delay_sigma: sigma,
                transition_sigma: 0.0,
                tables: Vec::new(),
            },
        }
    }

    // Three stages of kinds 3 and 4 in turn at rho 0.5: sigmas 3, 4, 3 give
    // 9 + 16 + 9 + 2 * 0.5 * (12 + 9 + 12) = 67.
    #[test]
    fn alternating_kinds_by_hand() {
        let path = path_of(&[kind(10.0, 3.0), kind(20.0, 4.0)], 3, 0.5);
        assert!((path.mean - 40.0).abs() < 1e-12);
        assert!((path.sigma - 67f64.sqrt()).abs() < 1e-12);
        let swapped = path_of(&[kind(20.0, 4.0), kind(10.0, 3.0)], 3, 0.5);
        assert!((swapped.mean - 50.0).abs() < 1e-12);
        // 16 + 9 + 16 + (12 + 16 + 12) = 81
        assert!((swapped.sigma - 9.0).abs() < 1e-12);
        let one = path_of(&[kind(10.0, 3.0)], 5, 1.0);
        assert!((one.sigma - 15.0).abs() < 1e-12);
    }
}
