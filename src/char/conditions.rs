use super::arcs::State;
use super::grid;
use super::measure::TableKind;

// A side state's largest difference from the group without `when`, taken over the points of
// the state grid and the four tables, as a share of the unseen-point bound at the state's own
// value.
#[derive(Clone, Debug, PartialEq)]
pub struct Difference {
    pub state: State,
    pub share: f64,
    pub seconds: f64,
    pub kind: TableKind,
    pub slew: f64,
    pub load: f64,
}

impl Difference {
    // A state within the bound everywhere is covered by the group without `when`.
    pub fn covered(&self) -> bool {
        self.share <= 1.0
    }
}

pub struct Sample {
    pub kind: TableKind,
    pub slew: f64,
    pub load: f64,
    pub slowest: f64,
    pub own: f64,
}

pub fn difference(state: &State, samples: &[Sample]) -> Result<Difference, String> {
    let mut found: Option<Difference> = None;
    for sample in samples {
        if !(sample.slowest.is_finite() && sample.own.is_finite()) {
            return Err(format!(
                "{} of state {} has no finite value at {:e} s and {:e} F",
                sample.kind.liberty(),
                describe(state),
                sample.slew,
                sample.load
            ));
        }
        let seconds = (sample.slowest - sample.own).abs();
        let share = seconds / grid::bound(sample.own);
        if found.as_ref().is_none_or(|known| share > known.share) {
            found = Some(Difference {
                state: state.clone(),
                share,
                seconds,
                kind: sample.kind,
                slew: sample.slew,
                load: sample.load,
            });
        }
    }
    found.ok_or_else(|| format!("state {} has no point on the state grid", describe(state)))
}

pub fn describe(state: &State) -> String {
    if state.is_empty() {
        return "without side inputs".to_string();
    }
    state
        .iter()
        .map(|(pin, high)| format!("{pin}={}", u8::from(*high)))
        .collect::<Vec<_>>()
        .join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state() -> State {
        vec![("A1".to_string(), false), ("A2".to_string(), false)]
    }

    fn sample(kind: TableKind, slowest: f64, own: f64) -> Sample {
        Sample {
            kind,
            slew: 0.0966e-9,
            load: 5e-15,
            slowest,
            own,
        }
    }

    // At 100 ps the bound is 5 ps, and below 40 ps it is 2 ps.
    #[test]
    fn a_state_just_inside_and_just_past_the_bound() {
        let inside = difference(
            &state(),
            &[sample(TableKind::CellRise, 104.99e-12, 100e-12)],
        );
        assert!(inside.unwrap().covered());
        let past = difference(
            &state(),
            &[sample(TableKind::CellRise, 105.01e-12, 100e-12)],
        );
        assert!(!past.unwrap().covered());
        let small = difference(
            &state(),
            &[sample(TableKind::RiseTransition, 22.01e-12, 20e-12)],
        );
        assert!(!small.unwrap().covered());
        let small = difference(
            &state(),
            &[sample(TableKind::RiseTransition, 21.99e-12, 20e-12)],
        );
        assert!(small.unwrap().covered());
    }

    #[test]
    fn the_largest_share_wins_in_either_order() {
        let near = sample(TableKind::CellFall, 101e-12, 100e-12);
        let far = sample(TableKind::FallTransition, 60e-12, 50e-12);
        for order in [[&near, &far], [&far, &near]] {
            let samples: Vec<Sample> = order
                .iter()
                .map(|known| sample(known.kind, known.slowest, known.own))
                .collect();
            let found = difference(&state(), &samples).unwrap();
            assert_eq!(found.kind, TableKind::FallTransition);
            assert!((found.seconds - 10e-12).abs() < 1e-18);
            assert!((found.share - 4.0).abs() < 1e-9);
        }
    }

    #[test]
    fn no_point_or_a_value_that_is_not_finite_fails() {
        assert!(difference(&state(), &[]).is_err());
        let error =
            difference(&state(), &[sample(TableKind::CellRise, f64::NAN, 100e-12)]).unwrap_err();
        assert!(error.contains("A1=0 A2=0"), "{error}");
    }
}
