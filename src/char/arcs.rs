use crate::liberty::function::Expr;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

pub type State = Vec<(String, bool)>;

#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub states: Vec<State>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
}

fn assignments(variables: &[String]) -> Vec<State> {
    (0..1usize << variables.len())
        .map(|bits| {
            variables
                .iter()
                .enumerate()
                .map(|(k, name)| (name.clone(), bits >> (variables.len() - 1 - k) & 1 == 1))
                .collect()
        })
        .collect()
}

fn evaluate(function: &Expr, state: &State, input: &str, level: bool) -> bool {
    function.eval(&|name: &str| {
        if name == input {
            level
        } else {
            state
                .iter()
                .find(|(known, _)| known == name)
                .map(|(_, value)| *value)
                .unwrap_or(false)
        }
    })
}

fn minterm(state: &State) -> String {
    state
        .iter()
        .map(|(name, value)| {
            if *value {
                name.clone()
            } else {
                format!("!{name}")
            }
        })
        .collect::<Vec<_>>()
        .join("&")
}

fn sdf_term(state: &State) -> String {
    state
        .iter()
        .map(|(name, value)| format!("{name} == 1'b{}", u8::from(*value)))
        .collect::<Vec<_>>()
        .join(" && ")
}

fn condition(states: &[State], term: fn(&State) -> String, or: &str) -> Option<String> {
    if states.iter().all(|state| state.is_empty()) {
        return None;
    }
    if states.len() == 1 {
        return Some(term(&states[0]));
    }
    Some(
        states
            .iter()
            .map(|state| format!("({})", term(state)))
            .collect::<Vec<_>>()
            .join(or),
    )
}

pub fn arcs(output: &str, function: &Expr) -> Vec<Arc> {
    let variables = function.variables();
    let mut result = Vec::new();
    for input in &variables {
        let others: Vec<String> = variables
            .iter()
            .filter(|name| *name != input)
            .cloned()
            .collect();
        let mut positive = Vec::new();
        let mut negative = Vec::new();
        for state in assignments(&others) {
            let low = evaluate(function, &state, input, false);
            let high = evaluate(function, &state, input, true);
            match (low, high) {
                (false, true) => positive.push(state),
                (true, false) => negative.push(state),
                _ => {}
            }
        }
        let unate = positive.is_empty() || negative.is_empty();
        for (sense, states) in [(Sense::Positive, positive), (Sense::Negative, negative)] {
            if states.is_empty() {
                continue;
            }
            let (when, sdf_cond) = if unate {
                (None, None)
            } else {
                (
                    condition(&states, minterm, "|"),
                    condition(&states, sdf_term, " || "),
                )
            };
            result.push(Arc {
                input: input.clone(),
                output: output.to_string(),
                sense,
                states,
                when,
                sdf_cond,
            });
        }
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::function::parse_function;

    fn arcs_of(function: &str) -> Vec<Arc> {
        arcs("Y", &parse_function(function).unwrap())
    }

    #[test]
    fn buffer_has_one_positive_arc() {
        let found = arcs_of("A");
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].sense, Sense::Positive);
        assert_eq!(found[0].states, vec![Vec::<(String, bool)>::new()]);
        assert_eq!(found[0].when, None);
    }

    #[test]
    fn nand3b_senses_and_states() {
        let found = arcs_of("!(!A_N*B*C)");
        let a_n = found.iter().find(|arc| arc.input == "A_N").unwrap();
        let b = found.iter().find(|arc| arc.input == "B").unwrap();
        assert_eq!(found.len(), 3);
        assert_eq!(a_n.sense, Sense::Positive);
        assert_eq!(
            a_n.states,
            vec![vec![("B".to_string(), true), ("C".to_string(), true)]]
        );
        assert_eq!(b.sense, Sense::Negative);
        assert_eq!(
            b.states,
            vec![vec![("A_N".to_string(), false), ("C".to_string(), true)]]
        );
    }

    #[test]
    fn a221oi_has_three_states_for_a1() {
        let found = arcs_of("!((A1*A2)+(B1*B2)+C1)");
        let a1 = found.iter().find(|arc| arc.input == "A1").unwrap();
        assert_eq!(a1.sense, Sense::Negative);
        assert_eq!(a1.states.len(), 3);
        assert!(a1.when.is_none());
        let c1 = found.iter().find(|arc| arc.input == "C1").unwrap();
        assert_eq!(c1.states.len(), 9);
    }

    #[test]
    fn xnor_gets_one_arc_a_sense_with_conditions() {
        let found = arcs_of("!(A^B)");
        let a: Vec<&Arc> = found.iter().filter(|arc| arc.input == "A").collect();
        assert_eq!(a.len(), 2);
        let positive = a.iter().find(|arc| arc.sense == Sense::Positive).unwrap();
        let negative = a.iter().find(|arc| arc.sense == Sense::Negative).unwrap();
        assert_eq!(positive.when.as_deref(), Some("B"));
        assert_eq!(negative.when.as_deref(), Some("!B"));
        assert_eq!(negative.sdf_cond.as_deref(), Some("B == 1'b0"));
    }

    #[test]
    fn mux_select_conditions() {
        let found = arcs_of("(A0*!S)+(S*A1)");
        let positive = found
            .iter()
            .find(|arc| arc.input == "S" && arc.sense == Sense::Positive)
            .unwrap();
        assert_eq!(positive.when.as_deref(), Some("!A0&A1"));
        assert_eq!(
            positive.sdf_cond.as_deref(),
            Some("A0 == 1'b0 && A1 == 1'b1")
        );
    }
}
