// Timing arcs of a cell from its pin functions

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::liberty::model::{Condition, Sense};
use crate::liberty::function::Expr;
use crate::liberty::kit::KitCell;

/// Side states grow as 2^(inputs - 1), and the kit's widest cells have six inputs.
pub const MAX_INPUTS: usize = 12;

pub type State = BTreeMap<String, bool>;

#[derive(Debug, Clone, PartialEq)]
pub struct ArcGroup {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub side_states: Vec<State>,
}

// ordered by output, input and sense, pins in the cell's order
pub fn arc_groups(cell: &KitCell) -> Result<Vec<ArcGroup>> {
    let inputs = cell.inputs();
    let mut groups = Vec::new();
    for output in cell.outputs() {
        let function = output
            .function
            .as_deref()
            .with_context(|| format!("output {} of cell {} has no function", output.name, cell.name))?;
        let found =
            output_arc_groups(&inputs, &output.name, function).with_context(|| format!("cell {}", cell.name))?;
        groups.extend(found);
    }
    Ok(groups)
}

pub fn output_arc_groups<S: AsRef<str>>(inputs: &[S], output: &str, function: &str) -> Result<Vec<ArcGroup>> {
    let inputs: Vec<&str> = inputs.iter().map(AsRef::as_ref).collect();
    if inputs.len() > MAX_INPUTS {
        bail!("{} inputs are more than the {MAX_INPUTS} that arc enumeration allows", inputs.len());
    }
    for (index, input) in inputs.iter().enumerate() {
        if inputs[..index].contains(input) {
            bail!("input {input} is named twice");
        }
    }

    let expr = Expr::parse(function)?;
    for pin in expr.pins() {
        if !inputs.contains(&pin.as_str()) {
            bail!("function of {output} (\"{function}\") names pin {pin}, which is not an input of the cell");
        }
    }

    let mut groups = Vec::new();
    for &input in &inputs {
        let others: Vec<&str> = inputs.iter().copied().filter(|&other| other != input).collect();
        let mut positive = Vec::new();
        let mut negative = Vec::new();
        for side in all_states(&others) {
            let mut state = side.clone();
            state.insert(input.to_string(), false);
            let low = expr.eval(&state)?;
            state.insert(input.to_string(), true);
            let high = expr.eval(&state)?;
            match (low, high) {
                (false, true) => positive.push(side),
                (true, false) => negative.push(side),
                _ => {}
            }
        }

        for (sense, side_states) in [(Sense::PositiveUnate, positive), (Sense::NegativeUnate, negative)] {
            if !side_states.is_empty() {
                groups.push(ArcGroup { input: input.to_string(), output: output.to_string(), sense, side_states });
            }
        }
    }
    Ok(groups)
}

// first pin as the most significant bit
pub fn all_states<S: AsRef<str>>(inputs: &[S]) -> Vec<State> {
    let count = inputs.len();
    (0..1usize << count)
        .map(|bits| {
            inputs
                .iter()
                .enumerate()
                .map(|(index, pin)| (pin.as_ref().to_string(), bits >> (count - 1 - index) & 1 == 1))
                .collect()
        })
        .collect()
}

/// The condition of each side state of group `position`: none where its pin
/// pair has one side state and one sense, else the level of every side input.
pub fn conditions(groups: &[ArcGroup], position: usize) -> Vec<Option<Condition>> {
    let group = &groups[position];
    let states: usize = groups
        .iter()
        .filter(|other| other.input == group.input && other.output == group.output)
        .map(|other| other.side_states.len())
        .sum();
    group
        .side_states
        .iter()
        .map(|state| (states > 1).then(|| Condition(state.iter().map(|(pin, level)| (pin.clone(), *level)).collect())))
        .collect()
}

// e.g. "!A&B"
pub fn when(state: &State) -> String {
    state.iter().map(|(pin, &high)| if high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

// ties go to the earlier candidate
pub fn greatest<T>(candidates: &[(T, f64)]) -> Result<&T> {
    let mut best: Option<&(T, f64)> = None;
    for (index, candidate) in candidates.iter().enumerate() {
        if !candidate.1.is_finite() {
            bail!("candidate {} of {} has value {}", index + 1, candidates.len(), candidate.1);
        }
        if best.is_none_or(|best| candidate.1 > best.1) {
            best = Some(candidate);
        }
    }
    best.map(|(item, _)| item).context("no side states to choose from")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::kit::{Direction, KitPin, kit_cell};

    fn state(pairs: &[(&str, bool)]) -> State {
        pairs.iter().map(|(pin, value)| (pin.to_string(), *value)).collect()
    }

    fn groups_of<'a>(groups: &'a [ArcGroup], input: &str) -> Vec<&'a ArcGroup> {
        groups.iter().filter(|group| group.input == input).collect()
    }

    #[test]
    fn nand2_a_to_y() {
        let groups = arc_groups(&kit_cell("nand2_1").unwrap()).unwrap();
        let from_a = groups_of(&groups, "A");
        assert_eq!(from_a.len(), 1);
        assert_eq!((from_a[0].output.as_str(), from_a[0].sense), ("Y", Sense::NegativeUnate));
        assert_eq!(from_a[0].side_states, [state(&[("B", true)])]);
        assert_eq!(groups.len(), 2);
    }

    #[test]
    fn xnor2_has_both_senses() {
        let groups = arc_groups(&kit_cell("xnor2_1").unwrap()).unwrap();
        let from_a = groups_of(&groups, "A");
        assert_eq!(from_a.len(), 2);
        assert_eq!((from_a[0].sense, &from_a[0].side_states), (Sense::PositiveUnate, &vec![state(&[("B", true)])]));
        assert_eq!((from_a[1].sense, &from_a[1].side_states), (Sense::NegativeUnate, &vec![state(&[("B", false)])]));
    }

    #[test]
    fn mux2_select() {
        let groups = arc_groups(&kit_cell("mux2_2").unwrap()).unwrap();
        let from_s = groups_of(&groups, "S");
        assert_eq!(from_s.len(), 2);
        assert_eq!(from_s[0].sense, Sense::PositiveUnate);
        assert_eq!(from_s[0].side_states, [state(&[("A0", false), ("A1", true)])]);
        assert_eq!(from_s[1].sense, Sense::NegativeUnate);
        assert_eq!(from_s[1].side_states, [state(&[("A0", true), ("A1", false)])]);

        // a data input moves X only while S selects it, whatever the other holds
        let from_a0 = groups_of(&groups, "A0");
        assert_eq!(from_a0[0].side_states, [state(&[("A1", false), ("S", false)]), state(&[("A1", true), ("S", false)])]);
        let from_a1 = groups_of(&groups, "A1");
        assert_eq!(from_a1[0].side_states, [state(&[("A0", false), ("S", true)]), state(&[("A0", true), ("S", true)])]);

        let order: Vec<_> = groups.iter().map(|group| (group.input.as_str(), group.sense)).collect();
        let expected = [
            ("A0", Sense::PositiveUnate),
            ("A1", Sense::PositiveUnate),
            ("S", Sense::PositiveUnate),
            ("S", Sense::NegativeUnate),
        ];
        assert_eq!(order, expected);
    }

    #[test]
    fn a_pin_pair_of_one_state_and_one_sense_gains_no_condition() {
        for cell in ["inv_1", "nand2_1", "nor4_2", "clkbuf_8"] {
            let groups = arc_groups(&kit_cell(cell).unwrap()).unwrap();
            for position in 0..groups.len() {
                assert_eq!(conditions(&groups, position), [None], "{cell} {}", groups[position].input);
            }
        }

        // xnor2_1's A has one state a sense, so each sense takes its condition
        let groups = arc_groups(&kit_cell("xnor2_1").unwrap()).unwrap();
        let whens: Vec<String> = (0..2).flat_map(|g| conditions(&groups, g)).map(|c| c.unwrap().when()).collect();
        assert_eq!(whens, ["B", "!B"]);
    }

    // a2bb2oi_1's B1 moves Y while A1_N or A2_N is high and B2 is high
    #[test]
    fn every_side_state_of_a2bb2oi_1_b1_takes_its_condition() {
        let groups = arc_groups(&kit_cell("a2bb2oi_1").unwrap()).unwrap();
        let position = groups.iter().position(|g| g.input == "B1").unwrap();
        let found: Vec<(String, String)> = conditions(&groups, position)
            .into_iter()
            .map(|c| {
                let c = c.unwrap();
                (c.when(), c.sdf_cond())
            })
            .collect();
        let expected = [
            ("!A1_N&A2_N&B2", "A1_N == 1'b0 && A2_N == 1'b1 && B2 == 1'b1"),
            ("A1_N&!A2_N&B2", "A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1"),
            ("A1_N&A2_N&B2", "A1_N == 1'b1 && A2_N == 1'b1 && B2 == 1'b1"),
        ];
        let expected: Vec<(String, String)> = expected.iter().map(|(w, s)| (w.to_string(), s.to_string())).collect();
        assert_eq!(found, expected);
    }

    // every side state of one group, as (pin, level) pairs in the order of its inputs
    fn states(group: &ArcGroup) -> Vec<Vec<(String, bool)>> {
        group.side_states.iter().map(|state| state.iter().map(|(pin, level)| (pin.clone(), *level)).collect()).collect()
    }

    #[test]
    fn nor4_2_inputs_with_three_side_inputs_low() {
        let groups = arc_groups(&kit_cell("nor4_2").unwrap()).unwrap();
        let inputs: Vec<_> = groups.iter().map(|group| group.input.as_str()).collect();
        assert_eq!(inputs, ["A", "B", "C", "D"]);
        for group in &groups {
            assert_eq!(group.sense, Sense::NegativeUnate, "{}", group.input);
            assert_eq!(group.side_states.len(), 1, "{}", group.input);
            assert!(group.side_states[0].values().all(|level| !level), "{}: {:?}", group.input, group.side_states);
            assert_eq!(group.side_states[0].len(), 3);
        }
    }

    // the kit writes Y = (A1_N | A2_N) & !(B1 & B2) as a sum of products
    #[test]
    fn a2bb2oi_1_inverted_inputs_are_positive() {
        let cell = kit_cell("a2bb2oi_1").unwrap();
        let function = cell.outputs().next().unwrap().function.clone().unwrap();
        assert_eq!(function, "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)");
        let groups = arc_groups(&cell).unwrap();
        let senses: Vec<_> = groups.iter().map(|group| (group.input.as_str(), group.sense)).collect();
        assert_eq!(
            senses,
            [
                ("A1_N", Sense::PositiveUnate),
                ("A2_N", Sense::PositiveUnate),
                ("B1", Sense::NegativeUnate),
                ("B2", Sense::NegativeUnate),
            ]
        );

        // A1_N moves Y only with A2_N low and B1 & B2 false
        let a1 = &groups[0];
        let expected: Vec<Vec<(String, bool)>> = [[false, false, false], [false, false, true], [false, true, false]]
            .iter()
            .map(|[a2, b1, b2]| vec![("A2_N".into(), *a2), ("B1".into(), *b1), ("B2".into(), *b2)])
            .collect();
        assert_eq!(states(a1), expected);

        // B1 moves Y only with B2 high and A1_N | A2_N true
        let b1 = &groups[2];
        let expected: Vec<Vec<(String, bool)>> = [[false, true], [true, false], [true, true]]
            .iter()
            .map(|[a1, a2]| vec![("A1_N".into(), *a1), ("A2_N".into(), *a2), ("B2".into(), true)])
            .collect();
        assert_eq!(states(b1), expected);
    }

    #[test]
    fn one_inverted_literal_gives_the_other_sense() {
        let kit = "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)";
        let inverted = "(!A1_N&!B1) | (!A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)";
        let inputs = ["A1_N", "A2_N", "B1", "B2"];
        let sense = |function: &str| output_arc_groups(&inputs, "Y", function).unwrap()[0].sense;
        assert_eq!(sense(kit), Sense::PositiveUnate);
        assert_eq!(sense(inverted), Sense::NegativeUnate);

        assert_eq!(output_arc_groups(&["A"], "X", "(A)").unwrap()[0].sense, Sense::PositiveUnate);
        assert_eq!(output_arc_groups(&["A"], "X", "(!A)").unwrap()[0].sense, Sense::NegativeUnate);
        let nor = output_arc_groups(&["A", "B", "C", "D"], "Y", "(!A&!B&!C&D)").unwrap();
        assert_eq!((nor[0].sense, nor[3].sense), (Sense::NegativeUnate, Sense::PositiveUnate));
    }

    #[test]
    fn clkbuf_8_is_one_positive_arc() {
        let groups = arc_groups(&kit_cell("clkbuf_8").unwrap()).unwrap();
        assert_eq!(groups.len(), 1);
        assert_eq!((groups[0].input.as_str(), groups[0].output.as_str(), groups[0].sense), ("A", "X", Sense::PositiveUnate));
        assert_eq!(groups[0].side_states, [State::new()]);
    }

    #[test]
    fn full_adder_carry_is_positive_and_sum_takes_both_senses() {
        let groups = arc_groups(&kit_cell("fa_1").unwrap()).unwrap();
        for input in ["A", "B", "CIN"] {
            let carry: Vec<_> = groups.iter().filter(|g| g.output == "COUT" && g.input == input).collect();
            assert_eq!(carry.len(), 1, "{input}");
            assert_eq!(carry[0].sense, Sense::PositiveUnate);
            // the other two differ, so the majority follows this input
            assert_eq!(carry[0].side_states.len(), 2);
            assert!(carry[0].side_states.iter().all(|s| s.values().filter(|v| **v).count() == 1), "{input}: {:?}", carry[0].side_states);

            let sum: Vec<_> = groups.iter().filter(|g| g.output == "SUM" && g.input == input).collect();
            let senses: Vec<_> = sum.iter().map(|g| g.sense).collect();
            assert_eq!(senses, [Sense::PositiveUnate, Sense::NegativeUnate], "{input}");
            // even parity of the others keeps the sense, odd parity turns it
            for (group, parity) in sum.iter().zip([0, 1]) {
                assert!(group.side_states.iter().all(|s| s.values().filter(|v| **v).count() % 2 == parity), "{input}: {:?}", group.side_states);
            }
        }
    }

    #[test]
    fn full_adder_outputs_in_order() {
        let groups = arc_groups(&kit_cell("fa_1").unwrap()).unwrap();
        let outputs: Vec<_> = groups.iter().map(|group| (group.output.as_str(), group.input.as_str())).collect();
        assert_eq!(outputs[..3], [("COUT", "A"), ("COUT", "B"), ("COUT", "CIN")]);
        assert_eq!(groups.len(), 3 + 6);
        assert!(groups[3..].iter().all(|group| group.side_states.len() == 2));
    }

    #[test]
    fn function_must_name_cell_inputs() {
        let cell = KitCell {
            name: "sky130_fd_sc_hd__odd".into(),
            pins: vec![
                KitPin { name: "A".into(), direction: Direction::Input, function: None },
                KitPin { name: "B".into(), direction: Direction::Input, function: None },
                KitPin { name: "Y".into(), direction: Direction::Output, function: Some("A & C".into()) },
            ],
        };
        let error = format!("{:#}", arc_groups(&cell).unwrap_err());
        assert!(error.contains("names pin C") && error.contains("sky130_fd_sc_hd__odd"), "{error}");

        let error = output_arc_groups(&["A", "A"], "Y", "A").unwrap_err().to_string();
        assert!(error.contains("named twice"), "{error}");
    }

    #[test]
    fn input_limit() {
        for count in [MAX_INPUTS, MAX_INPUTS + 1] {
            let inputs: Vec<String> = (0..count).map(|i| format!("I{i}")).collect();
            let function = inputs.join("&");
            let outcome = output_arc_groups(&inputs, "Y", &function);
            if count <= MAX_INPUTS {
                let groups = outcome.unwrap();
                assert_eq!(groups.len(), count);
                assert!(groups.iter().all(|group| group.side_states.len() == 1));
            } else {
                assert!(outcome.unwrap_err().to_string().contains("more than the 12"));
            }
        }
    }

    #[test]
    fn states_and_when() {
        let states = all_states(&["A", "B"]);
        let written: Vec<String> = states.iter().map(when).collect();
        assert_eq!(written, ["!A&!B", "!A&B", "A&!B", "A&B"]);
        assert_eq!(all_states::<&str>(&[]), [State::new()]);
        assert_eq!(when(&State::new()), "");
    }

    #[test]
    fn greatest_side_state() {
        assert_eq!(greatest(&[("B=0", 1.0), ("B=1", 2.0)]).unwrap(), &"B=1");
        assert_eq!(greatest(&[("B=1", 2.0), ("B=0", 1.0)]).unwrap(), &"B=1");
        assert_eq!(greatest(&[("first", 3.0), ("second", 3.0)]).unwrap(), &"first");
        assert!(greatest::<&str>(&[]).is_err());
        let error = greatest(&[("a", 1.0), ("b", f64::NAN)]).unwrap_err().to_string();
        assert!(error.contains("candidate 2 of 2"), "{error}");
        assert!(greatest(&[("a", f64::INFINITY)]).is_err());
    }
}
