// ---------------------------------------------------------------------------
// kit/loops.rs : storage loops found in a cell's transistor netlist
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, VecDeque};

use crate::error::{Error, Result};

/// Nets of the loop that holds the stored value, by the polarity of Q.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    /// Net at the stored value.
    pub node: String,
    /// Net at its complement.
    pub complement: String,
    /// A flip-flop's master loop, at Q and at !Q while the clock is high.
    pub master: Option<[String; 2]>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Channel {
    N,
    P,
}

#[derive(Debug, Clone)]
struct Device {
    gate: usize,
    ends: [usize; 2],
    channel: Channel,
}

/// Transistors of one subcircuit, with nets numbered in order of appearance.
struct Netlist {
    cell: String,
    names: Vec<String>,
    numbers: BTreeMap<String, usize>,
    devices: Vec<Device>,
    power: usize,
    ground: usize,
}

/// Channel of a MOS model by the kits' names: sky130 `sky130_fd_pr__nfet_01v8`,
/// `sky130_fd_pr__pfet_01v8_hvt`, sg13g2 `sg13_lv_nmos`, `sg13_lv_pmos`.
fn channel_of(model: &str) -> Option<Channel> {
    let model = model.to_ascii_lowercase();
    if model.contains("nfet") || model.contains("nmos") {
        Some(Channel::N)
    } else if model.contains("pfet") || model.contains("pmos") {
        Some(Channel::P)
    } else {
        None
    }
}

impl Netlist {
    fn fail(&self, message: String) -> Error {
        Error::Kit(format!("{}: {message}", self.cell))
    }

    fn number(&mut self, net: &str) -> usize {
        let key = net.to_ascii_lowercase();
        if let Some(&number) = self.numbers.get(&key) {
            return number;
        }
        self.names.push(net.to_string());
        self.numbers.insert(key, self.names.len() - 1);
        self.names.len() - 1
    }

    fn lookup(&self, net: &str) -> Option<usize> {
        self.numbers.get(&net.to_ascii_lowercase()).copied()
    }

    /// Reads `X` or `M` lines as `d g s b model`; any other element fails, since
    /// a resistor or diode between nets would change the loops unseen.
    fn read(cell: &str, text: &str, power: &str, ground: &str) -> Result<Netlist> {
        let mut netlist = Netlist {
            cell: cell.to_string(),
            names: Vec::new(),
            numbers: BTreeMap::new(),
            devices: Vec::new(),
            power: 0,
            ground: 0,
        };
        netlist.power = netlist.number(power);
        netlist.ground = netlist.number(ground);
        for line in text.lines().map(str::trim) {
            if line.is_empty() || line.starts_with('*') || line.starts_with('.') {
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if !fields[0].starts_with(['X', 'x', 'M', 'm']) {
                return Err(netlist.fail(format!("line '{line}' is no MOS device, and the loop finder reads only those")));
            }
            if fields.len() < 6 {
                return Err(netlist.fail(format!("line '{line}' has {} fields, and a MOS device needs 6 (name d g s b model)", fields.len())));
            }
            let channel = channel_of(fields[5])
                .ok_or_else(|| netlist.fail(format!("line '{line}' names model {}, which is neither an nfet nor a pfet", fields[5])))?;
            let drain = netlist.number(fields[1]);
            let gate = netlist.number(fields[2]);
            let source = netlist.number(fields[3]);
            netlist.devices.push(Device { gate, ends: [drain, source], channel });
        }
        if netlist.devices.is_empty() {
            return Err(netlist.fail("the subckt holds no MOS device".to_string()));
        }
        Ok(netlist)
    }

    fn is_rail(&self, net: usize) -> bool {
        net == self.power || net == self.ground
    }

    /// Gate sets of the series chains of one channel from a net to a rail,
    /// passing no other rail and no net twice.
    fn chains(&self, from: usize, channel: Channel, rail: usize) -> Vec<BTreeSet<usize>> {
        let mut found = Vec::new();
        let mut stack = vec![(from, vec![from], BTreeSet::new())];
        while let Some((net, path, gates)) = stack.pop() {
            for device in self.devices.iter().filter(|d| d.channel == channel && d.ends.contains(&net)) {
                let other = if device.ends[0] == net { device.ends[1] } else { device.ends[0] };
                let mut gates = gates.clone();
                gates.insert(device.gate);
                if other == rail {
                    found.push(gates);
                } else if !self.is_rail(other) && !path.contains(&other) {
                    let mut path = path.clone();
                    path.push(other);
                    stack.push((other, path, gates));
                }
            }
        }
        found
    }

    /// Net A drives net B inverting when A gates a chain of PMOS from B to the
    /// supply and a chain of NMOS from B to ground. The chains may pass through
    /// a transmission gate, so a stage fed through one counts as well.
    fn stages(&self) -> BTreeMap<usize, BTreeSet<usize>> {
        let gates_of = |chains: Vec<BTreeSet<usize>>| -> BTreeSet<usize> { chains.into_iter().flatten().collect() };
        let mut drives: BTreeMap<usize, BTreeSet<usize>> = BTreeMap::new();
        for out in (0..self.names.len()).filter(|&net| !self.is_rail(net)) {
            let up = gates_of(self.chains(out, Channel::P, self.power));
            let down = gates_of(self.chains(out, Channel::N, self.ground));
            for &input in up.intersection(&down) {
                if input != out && !self.is_rail(input) {
                    drives.entry(input).or_default().insert(out);
                }
            }
        }
        drives
    }
}

/// Least number of inverting stages from every net to `target`.
fn distances(drives: &BTreeMap<usize, BTreeSet<usize>>, target: usize) -> BTreeMap<usize, usize> {
    let mut found = BTreeMap::from([(target, 0)]);
    let mut queue = VecDeque::from([target]);
    while let Some(net) = queue.pop_front() {
        let next = found[&net] + 1;
        for (&input, outs) in drives {
            if outs.contains(&net) && !found.contains_key(&input) {
                found.insert(input, next);
                queue.push_back(input);
            }
        }
    }
    found
}

/// The loop nearest `target`, its nets ordered [even, odd] by stages to it.
fn nearest(names: &[String], loops: &[[usize; 2]], distance: &BTreeMap<usize, usize>, target: &str) -> std::result::Result<[usize; 2], String> {
    let shown = |pair: &[usize; 2]| format!("({}, {})", names[pair[0]], names[pair[1]]);
    let mut reaching: Vec<(usize, [usize; 2])> = loops
        .iter()
        .filter_map(|pair| pair.iter().filter_map(|net| distance.get(net)).min().map(|&d| (d, *pair)))
        .collect();
    reaching.sort();
    let pair = match reaching.as_slice() {
        [] => {
            let all: Vec<String> = loops.iter().map(shown).collect();
            return Err(format!("no loop reaches {target} through inverting stages (loops: {})", all.join(", ")));
        }
        [(first, a), (second, b), ..] if first == second => {
            return Err(format!("loops {} and {} both lie {first} stages from {target}", shown(a), shown(b)));
        }
        [(_, pair), ..] => *pair,
    };
    let [a, b] = pair.map(|net| distance[&net]);
    if a % 2 == b % 2 {
        return Err(format!("loop {} lies {a} and {b} stages from {target}, so its polarity is unknown", shown(&pair)));
    }
    Ok(if a % 2 == 0 { pair } else { [pair[1], pair[0]] })
}

/// Finds the loop of two inverting stages that holds `carrier` (the output whose
/// function is the storage group's variable) and, for a flip-flop, its master.
/// The holding loop is the one fewest stages from the carrier, and its net an
/// even number of stages away is the node. The master is the other loop fewest
/// stages from the node, and its net an even number of stages from the node is
/// at Q while the clock is high.
pub fn find(cell: &str, subckt: &str, power: &str, ground: &str, carrier: &str, flop: bool) -> Result<Found> {
    let netlist = Netlist::read(cell, subckt, power, ground)?;
    let drives = netlist.stages();

    // two-stage loops
    let mut loops = Vec::new();
    for (&a, outs) in &drives {
        for &b in outs.iter().filter(|&&b| a < b) {
            if drives.get(&b).is_some_and(|back| back.contains(&a)) {
                loops.push([a, b]);
            }
        }
    }
    if loops.is_empty() {
        return Err(netlist.fail("the netlist has no loop of two inverting stages".to_string()));
    }

    // loop that holds the carrier
    let output = netlist
        .lookup(carrier)
        .filter(|&net| !netlist.is_rail(net))
        .ok_or_else(|| netlist.fail(format!("{carrier} is no net of the subckt")))?;
    let slave = nearest(&netlist.names, &loops, &distances(&drives, output), carrier).map_err(|e| netlist.fail(e))?;
    let name = |net: usize| netlist.names[net].clone();
    if !flop {
        return Ok(Found { node: name(slave[0]), complement: name(slave[1]), master: None });
    }

    // master loop feeding it
    let node = name(slave[0]);
    let others: Vec<[usize; 2]> = loops.iter().filter(|pair| !pair.iter().any(|net| slave.contains(net))).copied().collect();
    if others.is_empty() {
        return Err(netlist.fail(format!("the flip-flop has one loop ({node}, {}), so no master", name(slave[1]))));
    }
    let master = nearest(&netlist.names, &others, &distances(&drives, slave[0]), &node)
        .map_err(|e| netlist.fail(format!("master loop: {e}")))?;
    Ok(Found { node, complement: name(slave[1]), master: Some([name(master[0]), name(master[1])]) })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter(name: &str, input: &str, output: &str) -> Vec<String> {
        vec![format!("XP{name} {output} {input} VDD VDD sg13_lv_pmos"), format!("XN{name} {output} {input} VSS VSS sg13_lv_nmos")]
    }

    /// Inverter whose stacks conduct while `low` is low and `high` is high.
    fn clocked(name: &str, input: &str, output: &str, low: &str, high: &str) -> Vec<String> {
        vec![
            format!("XP{name}a {name}_p {input} VDD VDD sg13_lv_pmos"),
            format!("XP{name}b {output} {low} {name}_p VDD sg13_lv_pmos"),
            format!("XN{name}a {name}_n {input} VSS VSS sg13_lv_nmos"),
            format!("XN{name}b {output} {high} {name}_n VSS sg13_lv_nmos"),
        ]
    }

    /// Transmission gate that passes while `low` is low and `high` is high.
    fn pass(name: &str, from: &str, to: &str, low: &str, high: &str) -> Vec<String> {
        vec![format!("XP{name} {to} {low} {from} VDD sg13_lv_pmos"), format!("XN{name} {from} {high} {to} VSS sg13_lv_nmos")]
    }

    fn subckt(ports: &str, parts: &[Vec<String>]) -> String {
        let lines: Vec<String> = parts.iter().flatten().cloned().collect();
        format!(".subckt made_up {ports} VDD VSS\n{}\n.ends\n", lines.join("\n"))
    }

    /// The same subckt with its device lines in the opposite order.
    fn reversed(text: &str) -> String {
        let lines: Vec<&str> = text.lines().collect();
        let (last, devices) = (lines.len() - 1, &lines[1..lines.len() - 1]);
        let mut turned = vec![lines[0]];
        turned.extend(devices.iter().rev());
        turned.push(lines[last]);
        turned.join("\n") + "\n"
    }

    fn find_both_orders(text: &str, flop: bool) -> [Result<Found>; 2] {
        [text.to_string(), reversed(text)].map(|text| find("made_up", &text, "VDD", "VSS", "Q", flop))
    }

    /// Latch open while G is high: D through a transmission gate into x, x to y,
    /// and y back into x by an inverter clocked on the closed phase.
    fn latch(output_from: &str) -> String {
        subckt(
            "D G Q",
            &[
                inverter("g", "G", "gb"),
                inverter("d", "D", "db"),
                pass("t", "db", "x", "gb", "G"),
                inverter("f", "x", "y"),
                clocked("k", "y", "x", "G", "gb"),
                inverter("q", output_from, "Q"),
            ],
        )
    }

    /// Flip-flop on the rising edge of C: master m, mb open while C is low, slave
    /// s, sb open while C is high and fed from `slave_from`.
    fn flop(slave_from: &str, extra: &[Vec<String>]) -> String {
        let mut parts = vec![
            inverter("c", "C", "cb"),
            inverter("cc", "cb", "cp"),
            pass("tm", "D", "m", "cp", "cb"),
            inverter("m", "m", "mb"),
            clocked("km", "mb", "m", "cb", "cp"),
            pass("ts", slave_from, "s", "cb", "cp"),
            inverter("s", "s", "sb"),
            clocked("ks", "sb", "s", "cp", "cb"),
            inverter("q", "sb", "Q"),
        ];
        parts.extend_from_slice(extra);
        subckt("C D Q", &parts)
    }

    fn pair(found: &Found) -> (&str, &str) {
        (found.node.as_str(), found.complement.as_str())
    }

    #[test]
    fn latch_node_follows_the_polarity_of_q_in_either_line_order() {
        for (output_from, expected) in [("y", ("x", "y")), ("x", ("y", "x"))] {
            for found in find_both_orders(&latch(output_from), false) {
                let found = found.unwrap();
                assert_eq!(pair(&found), expected, "Q from {output_from}: found {found:?}, expected {expected:?}");
                assert!(found.master.is_none(), "a latch has no master, found {found:?}");
            }
        }
    }

    #[test]
    fn flop_master_pair_follows_the_net_that_feeds_the_slave() {
        // mb passes into s unchanged, so mb sits at Q; m passes in inverted
        for (slave_from, expected) in [("mb", ["mb", "m"]), ("m", ["m", "mb"])] {
            for found in find_both_orders(&flop(slave_from, &[]), true) {
                let found = found.unwrap();
                assert_eq!(pair(&found), ("s", "sb"), "slave fed from {slave_from}: found {found:?}");
                let master = found.master.clone().unwrap();
                assert_eq!(master, expected, "slave fed from {slave_from}: found master {master:?}, expected {expected:?}");
            }
        }
    }

    #[test]
    fn nearest_loop_to_q_and_to_the_slave_is_taken_in_either_line_order() {
        // a third loop e, eb drives D two stages before the master
        let extra = [inverter("e", "e", "eb"), inverter("eb", "eb", "e"), inverter("ed", "eb", "D")];
        for found in find_both_orders(&flop("mb", &extra), true) {
            let found = found.unwrap();
            assert_eq!((pair(&found), found.master.clone()), (("s", "sb"), Some(["mb".to_string(), "m".to_string()])), "found {found:?}");
        }
        // read as a latch, the slave is the loop nearest Q
        for found in find_both_orders(&flop("mb", &extra), false) {
            let found = found.unwrap();
            assert_eq!(pair(&found), ("s", "sb"), "found {found:?}");
        }
    }

    #[test]
    fn equally_near_loops_or_an_even_loop_fail() {
        let two = |output: Vec<String>| {
            subckt("Q", &[inverter("a1", "a1", "b1"), inverter("b1", "b1", "a1"), inverter("a2", "a2", "b2"), inverter("b2", "b2", "a2"), output])
        };
        let nand = |a: &str, b: &str| {
            vec![
                format!("XPn1 Q {a} VDD VDD sg13_lv_pmos"),
                format!("XPn2 Q {b} VDD VDD sg13_lv_pmos"),
                format!("XNn1 Q {a} n1 VSS sg13_lv_nmos"),
                format!("XNn2 n1 {b} VSS VSS sg13_lv_nmos"),
            ]
        };
        for found in find_both_orders(&two(nand("a1", "a2")), false) {
            let err = found.unwrap_err().to_string();
            assert!(err.contains("made_up") && err.contains("both lie 1 stages from Q"), "found: {err}");
        }
        for found in find_both_orders(&two(nand("a1", "b1")), false) {
            let err = found.unwrap_err().to_string();
            assert!(err.contains("made_up") && err.contains("lies 1 and 1 stages from Q"), "found: {err}");
        }
    }

    #[test]
    fn netlist_without_a_loop_or_a_master_fails_with_the_cell_named() {
        let chain = subckt("A Q", &[inverter("1", "A", "n1"), inverter("2", "n1", "n2"), inverter("3", "n2", "Q")]);
        let err = find("made_up", &chain, "VDD", "VSS", "Q", false).unwrap_err().to_string();
        assert!(err.contains("made_up: the netlist has no loop"), "found: {err}");

        let err = find("made_up", &latch("y"), "VDD", "VSS", "Q", true).unwrap_err().to_string();
        assert!(err.contains("made_up: the flip-flop has one loop (x, y)"), "found: {err}");

        let err = find("made_up", &latch("y"), "VDD", "VSS", "QN", false).unwrap_err().to_string();
        assert!(err.contains("QN is no net"), "found: {err}");

        // a loop that Q does not hang from
        let apart = subckt("A Q", &[inverter("l1", "l1", "l2"), inverter("l2", "l2", "l1"), inverter("q", "A", "Q")]);
        let err = find("made_up", &apart, "VDD", "VSS", "Q", false).unwrap_err().to_string();
        assert!(err.contains("no loop reaches Q") && err.contains("(l2, l1)"), "found: {err}");
    }

    #[test]
    fn garbled_or_foreign_device_lines_fail() {
        let text = latch("y");
        assert!(text.contains("XNq Q y VSS VSS sg13_lv_nmos\n"), "in\n{text}");
        let cases = [
            ("XNq Q y VSS VSS sg13_lv_nmos", "XNq Q y VSS VSS", "has 5 fields"),
            ("XNq Q y VSS VSS sg13_lv_nmos", "XNq Q y VSS VSS sky130_fd_pr__diode_pw2nd_05v5", "neither an nfet nor a pfet"),
            ("XNq Q y VSS VSS sg13_lv_nmos", "XNq Q y VSS VSS sg13_lv_nmos\nR1 Q y 1k", "R1 Q y 1k' is no MOS device"),
        ];
        for (from, to, expected) in cases {
            let err = find("made_up", &text.replace(from, to), "VDD", "VSS", "Q", false).unwrap_err().to_string();
            assert!(err.contains("made_up") && err.contains(expected), "found '{err}', expected '{expected}'");
        }
        // six fields, with M for the element, is enough
        let found = find("made_up", &text.replace("XNq Q y", "MNq Q y"), "VDD", "VSS", "Q", false).unwrap();
        assert_eq!(pair(&found), ("x", "y"), "found {found:?}");
        let err = find("made_up", ".subckt made_up Q VDD VSS\n.ends\n", "VDD", "VSS", "Q", false).unwrap_err().to_string();
        assert!(err.contains("made_up: the subckt holds no MOS device"), "found: {err}");
    }
}
