// ---------------------------------------------------------------------------
// logic/states.rs : input states of combinational cells
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;

/// Most states characterised per cell. A cell whose inputs have more
/// combinations than this is sampled.
pub const MAX_STATES: usize = 1024;

/// Seed of the draw for a cell whose inputs have more than MAX_STATES combinations.
pub const SAMPLE_SEED: u64 = 0x5eed_f01d;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct State {
    pub literals: Vec<(String, bool)>,
}

impl State {
    pub fn when(&self) -> String {
        let terms: Vec<String> = self
            .literals
            .iter()
            .map(|(pin, value)| if *value { pin.clone() } else { format!("!{pin}") })
            .collect();
        terms.join("&")
    }

    pub fn value(&self, pin: &str) -> Option<bool> {
        self.literals.iter().find(|(name, _)| name == pin).map(|(_, value)| *value)
    }
}

/// States are in counting order, the first pin being the most significant
/// bit and the first state all low. A cell without inputs has one state with
/// no literals, whose `when` is empty.
///
/// Panics when a pin is named twice, because such a list cannot come from a
/// well-formed cell.
pub fn combinational(inputs: &[String], seed: u64) -> Vec<State> {
    let distinct: BTreeSet<&String> = inputs.iter().collect();
    assert_eq!(distinct.len(), inputs.len(), "input pins {inputs:?} name a pin more than once");

    let exhaustive = inputs.len() < usize::BITS as usize && (1usize << inputs.len()) <= MAX_STATES;
    let levels: Vec<Vec<bool>> = if exhaustive {
        every_combination(inputs.len())
    } else {
        sample(inputs.len(), seed)
    };

    levels
        .into_iter()
        .map(|bits| State {
            literals: inputs.iter().cloned().zip(bits).collect(),
        })
        .collect()
}

fn every_combination(width: usize) -> Vec<Vec<bool>> {
    (0..1usize << width)
        .map(|index| (0..width).map(|bit| index >> (width - 1 - bit) & 1 == 1).collect())
        .collect()
}

// ---- sampling -------------------------------------------------------------

// Only called with more than MAX_STATES combinations, so the draw always
// reaches MAX_STATES distinct ones. Vec<bool> sorts with false first and
// the first pin leading, which is counting order.
fn sample(width: usize, seed: u64) -> Vec<Vec<bool>> {
    let mut generator = SplitMix64 { state: seed };
    let mut drawn = BTreeSet::new();

    while drawn.len() < MAX_STATES {
        let mut bits = Vec::with_capacity(width);
        while bits.len() < width {
            let word = generator.next();
            let take = (width - bits.len()).min(64);
            bits.extend((0..take).map(|bit| word >> (63 - bit) & 1 == 1));
        }
        drawn.insert(bits);
    }

    drawn.into_iter().collect()
}

/// SplitMix64 of Steele, Lea and Flood, "Fast splittable pseudorandom
/// number generators" (OOPSLA 2014).
struct SplitMix64 {
    state: u64,
}

impl SplitMix64 {
    fn next(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut mixed = self.state;
        mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        mixed ^ (mixed >> 31)
    }
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn whens(states: &[State]) -> Vec<String> {
        states.iter().map(State::when).collect()
    }

    #[test]
    fn two_inputs_count_from_all_low() {
        let found = whens(&combinational(&pins(&["A", "B"]), 0));
        assert_eq!(found, ["!A&!B", "!A&B", "A&!B", "A&B"]);
    }

    #[test]
    fn nand4_has_16_states_in_counting_order() {
        let states = combinational(&pins(&["A", "B", "C", "D"]), 0);
        assert_eq!(states.len(), 16, "nand4_1 state count: found {}, expected 16", states.len());

        let found = whens(&states);
        let expected = [
            "!A&!B&!C&!D", "!A&!B&!C&D", "!A&!B&C&!D", "!A&!B&C&D",
            "!A&B&!C&!D", "!A&B&!C&D", "!A&B&C&!D", "!A&B&C&D",
            "A&!B&!C&!D", "A&!B&!C&D", "A&!B&C&!D", "A&!B&C&D",
            "A&B&!C&!D", "A&B&!C&D", "A&B&C&!D", "A&B&C&D",
        ];
        assert_eq!(found, expected);
    }

    #[test]
    fn pin_order_follows_input_list() {
        let found = whens(&combinational(&pins(&["B", "A"]), 0));
        assert_eq!(found, ["!B&!A", "!B&A", "B&!A", "B&A"]);
    }

    #[test]
    fn value_reads_named_pin() {
        let state = State {
            literals: vec![("A".to_string(), true), ("B".to_string(), false)],
        };
        assert_eq!(state.value("A"), Some(true));
        assert_eq!(state.value("B"), Some(false));
        assert_eq!(state.value("Q"), None);
    }

    #[test]
    fn no_inputs_gives_one_empty_state() {
        let states = combinational(&[], 0);
        assert_eq!(states.len(), 1, "state count: found {}, expected 1", states.len());
        assert_eq!(states[0].when(), "");
    }

    #[test]
    fn ten_inputs_are_every_combination() {
        let inputs: Vec<String> = (0..10).map(|index| format!("I{index}")).collect();
        let states = combinational(&inputs, 0);
        assert_eq!(states.len(), MAX_STATES, "state count: found {}, expected {MAX_STATES}", states.len());
        assert_eq!(states[0].when(), "!I0&!I1&!I2&!I3&!I4&!I5&!I6&!I7&!I8&!I9");
        assert_eq!(states[MAX_STATES - 1].when(), "I0&I1&I2&I3&I4&I5&I6&I7&I8&I9");

        // seed plays no part below the limit
        assert_eq!(combinational(&inputs, 7), states);
    }

    fn sampled(width: usize, seed: u64) -> Vec<State> {
        let inputs: Vec<String> = (0..width).map(|index| format!("I{index}")).collect();
        combinational(&inputs, seed)
    }

    fn check_sample(states: &[State], width: usize) {
        assert_eq!(states.len(), MAX_STATES, "{width} inputs: found {} states, expected {MAX_STATES}", states.len());

        let codes: Vec<Vec<bool>> = states
            .iter()
            .map(|state| {
                let names: Vec<&str> = state.literals.iter().map(|(name, _)| name.as_str()).collect();
                let expected: Vec<String> = (0..width).map(|index| format!("I{index}")).collect();
                assert_eq!(names, expected, "pin order of {}", state.when());
                state.literals.iter().map(|(_, value)| *value).collect()
            })
            .collect();

        for pair in codes.windows(2) {
            assert!(pair[0] < pair[1], "states out of counting order or repeated: {:?} then {:?}", pair[0], pair[1]);
        }
    }

    #[test]
    fn eleven_inputs_just_past_limit_are_sampled() {
        let states = sampled(11, 1);
        check_sample(&states, 11);
    }

    #[test]
    fn twelve_inputs_sampled_repeatably() {
        let first = sampled(12, 1);
        check_sample(&first, 12);
        assert_eq!(sampled(12, 1), first, "same seed drew a different sample");

        let other = sampled(12, 2);
        check_sample(&other, 12);
        assert_ne!(other, first, "seeds 1 and 2 drew the same sample");
    }

    #[test]
    fn wide_cell_is_sampled() {
        check_sample(&sampled(70, 3), 70);
    }

    #[test]
    #[should_panic(expected = "more than once")]
    fn repeated_pin_panics() {
        combinational(&pins(&["A", "B", "A"]), 0);
    }

    #[test]
    fn splitmix64_reference_values() {
        // first outputs of the C reference implementation for seed 1234567
        let mut generator = SplitMix64 { state: 1234567 };
        let found: Vec<u64> = (0..3).map(|_| generator.next()).collect();
        let expected = [6457827717110365317, 3203168211198807973, 9817491932198370423];
        assert_eq!(found, expected);
    }
}
