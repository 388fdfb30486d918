use super::lvf::TimingKey;
use crate::char::arcs::{arcs, conditional, Arc, Kind, Sense};
use crate::char::cell::Cell;
use crate::char::measure::Edge;
use crate::liberty::unquote;
use crate::liberty::view::{Library, Table, Timing};

pub(super) struct Group {
    pub(super) key: TimingKey,
    pub(super) arc: Arc,
    pub(super) timing: Timing,
    // the nominal tables' indices, where the sigma tables start
    pub(super) index_1: Vec<f64>,
    pub(super) index_2: Vec<f64>,
    // the output pin's own capacitance for rise and fall, which the load index includes
    pub(super) own: [f64; 2],
}

// The groups of a cell that kelt sigma builds, and a label for each group that it does not.
pub(super) fn groups_of(
    cell: &Cell,
    library: &Library,
) -> Result<(Vec<Group>, Vec<String>), String> {
    let written = library
        .cell(&cell.name)
        .ok_or_else(|| format!("no cell {}", cell.name))?;
    let mut groups = Vec::new();
    let mut not_built = Vec::new();
    for output in &cell.outputs {
        let pin = written
            .pin(&output.name)
            .ok_or_else(|| format!("{}: no pin {}", cell.name, output.name))?;
        let three_state = output
            .three_state
            .as_ref()
            .map(|(_, expression)| expression);
        let cell_arcs = arcs(&output.name, &output.function, three_state);
        let own = if three_state.is_some() {
            let get = |value: Option<f64>, name: &str| {
                value.ok_or_else(|| {
                    format!(
                        "{}/{}: a three-state output without {name}",
                        cell.name, output.name
                    )
                })
            };
            [
                get(pin.rise_capacitance, "rise_capacitance")?,
                get(pin.fall_capacitance, "fall_capacitance")?,
            ]
        } else {
            [0.0, 0.0]
        };
        for timing in &pin.timings {
            let related = unquote(&timing.related_pin);
            let kind = match timing.timing_type.as_deref().map(unquote).as_deref() {
                None | Some("combinational") => Kind::Combinational,
                Some("three_state_enable") => Kind::Enable,
                Some("three_state_disable") => Kind::Disable,
                Some(other) => {
                    not_built.push(format!(
                        "{}/{} from {related}: sigma of {other} groups",
                        cell.name, output.name
                    ));
                    continue;
                }
            };
            let sense = match timing.timing_sense.as_deref() {
                Some("positive_unate") => Sense::Positive,
                Some("negative_unate") => Sense::Negative,
                other => {
                    return Err(format!(
                        "{}/{} from {related}: timing_sense {other:?} is not unate",
                        cell.name, output.name
                    ))
                }
            };
            let when = timing.when.as_ref().map(|when| unquote(when));
            // a group of one side state, which kelt char writes beside the group without when
            let of_one_state = || {
                cell_arcs
                    .iter()
                    .filter(|arc| {
                        arc.kind == kind
                            && arc.input == related
                            && arc.sense == sense
                            && arc.when.is_none()
                    })
                    .flat_map(|arc| {
                        arc.rise_states
                            .iter()
                            .filter_map(|state| conditional(arc, state))
                    })
                    .find(|arc| arc.when.is_some() && arc.when == when)
            };
            let arc = cell_arcs
                .iter()
                .find(|arc| {
                    arc.kind == kind
                        && arc.input == related
                        && arc.sense == sense
                        && arc.when == when
                })
                .cloned()
                .or_else(of_one_state)
                .ok_or_else(|| {
                    format!(
                        "{}/{} from {related}: no arc of the function matches the group",
                        cell.name, output.name
                    )
                })?;
            let nominal = table(timing, "cell_rise")?;
            groups.push(Group {
                key: TimingKey {
                    cell: cell.name.clone(),
                    pin: output.name.clone(),
                    related_pin: related,
                    timing_type: timing.timing_type.clone(),
                    timing_sense: timing.timing_sense.clone(),
                    when,
                },
                arc,
                timing: timing.clone(),
                index_1: nominal.index_1.clone(),
                index_2: nominal.index_2.clone(),
                own,
            });
        }
    }
    Ok((groups, not_built))
}

pub(super) fn table<'a>(timing: &'a Timing, kind: &str) -> Result<&'a Table, String> {
    timing
        .tables
        .iter()
        .find(|table| table.kind == kind && table.sigma_type.is_none())
        .ok_or_else(|| format!("timing group at line {} has no {kind}", timing.line))
}

pub(super) fn kinds(edge: Edge) -> (&'static str, &'static str) {
    match edge {
        Edge::Rise => ("cell_rise", "rise_transition"),
        Edge::Fall => ("cell_fall", "fall_transition"),
    }
}

pub(super) fn selects(wanted: &str, cell: &str, related_pin: &str) -> bool {
    match wanted.split_once('/') {
        Some((name, pin)) => name == cell && pin == related_pin,
        None => wanted == related_pin,
    }
}

pub(super) fn group_label(group: &Group) -> String {
    format!(
        "{}/{} from {}{}{}",
        group.key.cell,
        group.key.pin,
        group.key.related_pin,
        match group.arc.kind {
            Kind::Combinational => String::new(),
            kind => format!(" {}", kind.liberty()),
        },
        group
            .key
            .when
            .as_ref()
            .map(|when| format!(" when {when}"))
            .unwrap_or_default()
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn related_pin_alone_or_with_its_cell() {
        assert!(selects("A", "sg13g2_inv_1", "A"));
        assert!(selects("A", "sg13g2_xnor2_1", "A"));
        assert!(!selects("B", "sg13g2_inv_1", "A"));
        assert!(selects("sg13g2_inv_1/A", "sg13g2_inv_1", "A"));
        assert!(!selects("sg13g2_inv_1/A", "sg13g2_xnor2_1", "A"));
        assert!(!selects("sg13g2_inv_1/B", "sg13g2_inv_1", "A"));
    }
}
