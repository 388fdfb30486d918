use super::measure::Edge;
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

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    Combinational,
    Enable,
    Disable,
}

impl Kind {
    pub fn liberty(self) -> &'static str {
        match self {
            Kind::Combinational => "combinational",
            Kind::Enable => "three_state_enable",
            Kind::Disable => "three_state_disable",
        }
    }
}

pub type State = Vec<(String, bool)>;

// The states of an enable or disable group depend on the edge: an enable rises where the
// function gives 1, and a disable rise leaves 0 for high impedance.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub kind: Kind,
    pub sense: Sense,
    pub rise_states: Vec<State>,
    pub fall_states: Vec<State>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
}

impl Arc {
    pub fn states(&self, output_edge: Edge) -> &[State] {
        match output_edge {
            Edge::Rise => &self.rise_states,
            Edge::Fall => &self.fall_states,
        }
    }

    pub fn input_edge(&self, output_edge: Edge) -> Edge {
        match (self.kind, self.sense) {
            (Kind::Combinational, Sense::Positive) => output_edge,
            (Kind::Combinational, Sense::Negative) => output_edge.opposite(),
            (_, Sense::Positive) => Edge::Rise,
            (_, Sense::Negative) => Edge::Fall,
        }
    }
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

fn conditions(states: &[State], conditional: bool) -> (Option<String>, Option<String>) {
    if conditional {
        (
            condition(states, minterm, "|"),
            condition(states, sdf_term, " || "),
        )
    } else {
        (None, None)
    }
}

fn others(variables: &[String], input: &str) -> Vec<String> {
    variables
        .iter()
        .filter(|name| *name != input)
        .cloned()
        .collect()
}

// The arc of one side state, with `when` and `sdf_cond` naming it, where every edge of the arc
// holds that state.
pub fn conditional(arc: &Arc, state: &State) -> Option<Arc> {
    if state.is_empty() || !arc.rise_states.contains(state) || !arc.fall_states.contains(state) {
        return None;
    }
    Some(Arc {
        rise_states: vec![state.clone()],
        fall_states: vec![state.clone()],
        when: Some(minterm(state)),
        sdf_cond: Some(sdf_term(state)),
        ..arc.clone()
    })
}

pub fn arcs(output: &str, function: &Expr, three_state: Option<&Expr>) -> Vec<Arc> {
    let mut variables = function.variables();
    if let Some(three_state) = three_state {
        for name in three_state.variables() {
            if !variables.contains(&name) {
                variables.push(name);
            }
        }
    }
    let driven = |state: &State, input: &str, level: bool| {
        three_state.is_none_or(|expression| !evaluate(expression, state, input, level))
    };

    let mut result = Vec::new();
    for input in &function.variables() {
        let mut positive = Vec::new();
        let mut negative = Vec::new();
        for state in assignments(&others(&variables, input)) {
            if !driven(&state, input, false) || !driven(&state, input, true) {
                continue;
            }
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
            let (when, sdf_cond) = conditions(&states, !unate);
            result.push(Arc {
                input: input.clone(),
                output: output.to_string(),
                kind: Kind::Combinational,
                sense,
                rise_states: states.clone(),
                fall_states: states,
                when,
                sdf_cond,
            });
        }
    }

    let Some(three_state) = three_state else {
        return result;
    };
    for input in &three_state.variables() {
        // states where a rising input disables, then states where a falling one does
        let mut by_edge: [Vec<(State, bool)>; 2] = [Vec::new(), Vec::new()];
        for state in assignments(&others(&variables, input)) {
            let off_low = evaluate(three_state, &state, input, false);
            let off_high = evaluate(three_state, &state, input, true);
            if off_low == off_high {
                continue;
            }
            let level = evaluate(function, &state, input, off_low);
            by_edge[usize::from(off_low)].push((state, level));
        }
        let conditional = by_edge.iter().all(|states| !states.is_empty());
        for (index, states) in by_edge.iter().enumerate() {
            if states.is_empty() {
                continue;
            }
            let rising_disables = index == 0;
            let high: Vec<State> = states
                .iter()
                .filter(|(_, level)| *level)
                .map(|(state, _)| state.clone())
                .collect();
            let low: Vec<State> = states
                .iter()
                .filter(|(_, level)| !*level)
                .map(|(state, _)| state.clone())
                .collect();
            let all: Vec<State> = states.iter().map(|(state, _)| state.clone()).collect();
            let (when, sdf_cond) = conditions(&all, conditional);
            let (enable_sense, disable_sense) = if rising_disables {
                (Sense::Negative, Sense::Positive)
            } else {
                (Sense::Positive, Sense::Negative)
            };
            result.push(Arc {
                input: input.clone(),
                output: output.to_string(),
                kind: Kind::Enable,
                sense: enable_sense,
                rise_states: high.clone(),
                fall_states: low.clone(),
                when: when.clone(),
                sdf_cond: sdf_cond.clone(),
            });
            result.push(Arc {
                input: input.clone(),
                output: output.to_string(),
                kind: Kind::Disable,
                sense: disable_sense,
                rise_states: low,
                fall_states: high,
                when,
                sdf_cond,
            });
        }
    }
    result
}

pub fn off_states(function: &Expr, three_state: &Expr) -> Vec<State> {
    let mut variables = function.variables();
    for name in three_state.variables() {
        if !variables.contains(&name) {
            variables.push(name);
        }
    }
    assignments(&variables)
        .into_iter()
        .filter(|state| evaluate(three_state, state, "", false))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::function::parse_function;

    fn arcs_of(function: &str) -> Vec<Arc> {
        arcs("Y", &parse_function(function).unwrap(), None)
    }

    #[test]
    fn buffer_has_one_positive_arc() {
        let found = arcs_of("A");
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].sense, Sense::Positive);
        assert_eq!(found[0].rise_states, vec![Vec::<(String, bool)>::new()]);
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
            a_n.rise_states,
            vec![vec![("B".to_string(), true), ("C".to_string(), true)]]
        );
        assert_eq!(b.sense, Sense::Negative);
        assert_eq!(
            b.rise_states,
            vec![vec![("A_N".to_string(), false), ("C".to_string(), true)]]
        );
    }

    #[test]
    fn a221oi_has_three_states_for_a1() {
        let found = arcs_of("!((A1*A2)+(B1*B2)+C1)");
        let a1 = found.iter().find(|arc| arc.input == "A1").unwrap();
        assert_eq!(a1.sense, Sense::Negative);
        assert_eq!(a1.rise_states.len(), 3);
        assert!(a1.when.is_none());
        let c1 = found.iter().find(|arc| arc.input == "C1").unwrap();
        assert_eq!(c1.fall_states.len(), 9);
    }

    #[test]
    fn a_conditional_arc_names_its_state_and_parses_back_to_it() {
        let found = arcs_of("!((A1*A2)+(B1*B2)+C1)");
        let c1 = found.iter().find(|arc| arc.input == "C1").unwrap();
        let state: State = ["A1", "A2", "B1", "B2"]
            .iter()
            .map(|name| (name.to_string(), false))
            .collect();
        let arc = conditional(c1, &state).unwrap();
        assert_eq!(arc.rise_states, vec![state.clone()]);
        assert_eq!(arc.fall_states, vec![state.clone()]);
        assert_eq!(arc.when.as_deref(), Some("!A1&!A2&!B1&!B2"));
        assert_eq!(
            arc.sdf_cond.as_deref(),
            Some("A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b0")
        );
        let when = crate::liberty::function::parse_function(arc.when.as_deref().unwrap()).unwrap();
        for other in &c1.rise_states {
            let level = |name: &str| {
                other
                    .iter()
                    .find(|(known, _)| known == name)
                    .is_some_and(|(_, high)| *high)
            };
            assert_eq!(when.eval(&level), other == &state, "{other:?}");
        }

        // a state that the arc does not hold, and an arc without side inputs, give none
        let held: State = vec![("A1".to_string(), true), ("A2".to_string(), true)];
        assert!(conditional(c1, &held).is_none());
        let buffer = arcs_of("A");
        assert!(conditional(&buffer[0], &Vec::new()).is_none());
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

    #[test]
    fn three_state_buffer_gets_enable_and_disable_arcs() {
        let function = parse_function("A").unwrap();
        let three_state = parse_function("TE_B").unwrap();
        let found = arcs("Z", &function, Some(&three_state));
        assert_eq!(found.len(), 3);
        let tied = vec![("TE_B".to_string(), false)];
        assert_eq!(found[0].kind, Kind::Combinational);
        assert_eq!(found[0].rise_states, vec![tied]);

        let enable = found.iter().find(|arc| arc.kind == Kind::Enable).unwrap();
        let disable = found.iter().find(|arc| arc.kind == Kind::Disable).unwrap();
        let a_high = vec![vec![("A".to_string(), true)]];
        let a_low = vec![vec![("A".to_string(), false)]];
        assert_eq!(enable.sense, Sense::Negative);
        assert_eq!(enable.input_edge(Edge::Rise), Edge::Fall);
        assert_eq!(enable.input_edge(Edge::Fall), Edge::Fall);
        assert_eq!(enable.rise_states, a_high);
        assert_eq!(enable.fall_states, a_low);
        assert_eq!(disable.sense, Sense::Positive);
        assert_eq!(disable.input_edge(Edge::Fall), Edge::Rise);
        // a disable rise leaves 0 for high impedance, so A is low before it
        assert_eq!(disable.rise_states, a_low);
        assert_eq!(disable.fall_states, a_high);
        assert!(enable.when.is_none() && disable.when.is_none());
    }

    #[test]
    fn active_high_enable_reverses_the_senses() {
        let function = parse_function("A").unwrap();
        let three_state = parse_function("!EN").unwrap();
        let found = arcs("Z", &function, Some(&three_state));
        let enable = found.iter().find(|arc| arc.kind == Kind::Enable).unwrap();
        let disable = found.iter().find(|arc| arc.kind == Kind::Disable).unwrap();
        assert_eq!(enable.input_edge(Edge::Rise), Edge::Rise);
        assert_eq!(disable.input_edge(Edge::Rise), Edge::Fall);
        assert_eq!(disable.sense, Sense::Negative);
    }

    #[test]
    fn off_states_cover_every_level_of_the_data_input() {
        let states = off_states(
            &parse_function("A").unwrap(),
            &parse_function("TE_B").unwrap(),
        );
        assert_eq!(
            states,
            vec![
                vec![("A".to_string(), false), ("TE_B".to_string(), true)],
                vec![("A".to_string(), true), ("TE_B".to_string(), true)],
            ]
        );
    }
}
