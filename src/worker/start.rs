// ---------------------------------------------------------------------------
// worker/start.rs : start levels of a cell's nets before each op
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{Error, Result};
use crate::kit::kit::{Corner, Kit, Subckt};
use crate::logic::switch::{devices, levels, Device};
use crate::logic::State;
use crate::worker::tristate::{CONNECTED_OHM, OPEN_OHM};

/// A net of the cell that some state gives a level, and its node in the deck.
#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    /// Name inside the subcircuit.
    pub name: String,
    pub node: String,
    /// False for an internal net, which the worker's netlist makes a port.
    pub port: bool,
}

/// Switch-level start of a cell: its transistors, its rails, and every net
/// that needs a start network in the deck.
#[derive(Debug, Clone, Default)]
pub struct Start {
    pub nets: Vec<Net>,
    devices: Vec<Device>,
    rails: BTreeMap<String, bool>,
}

impl Start {
    /// No net started: latches and flip-flops, whose states are written by a transient.
    pub fn none() -> Start {
        Start::default()
    }

    /// Every internal net and output that at least one of `states` gives a level.
    /// `skip` names an output that has a start network of its own.
    pub fn plan(kit: &Kit, corner: &Corner, subckt: &Subckt, states: &[&State], skip: Option<&str>) -> Result<Start> {
        let fail = |message: String| Error::Kit(format!("{}: {message}", subckt.name));
        let devices = devices(&subckt.text).map_err(fail)?;
        let mut rails = BTreeMap::new();
        for supply in &kit.supplies {
            let volts = kit.level(supply, corner)?;
            let high = if volts == corner.vdd {
                true
            } else if volts == 0.0 {
                false
            } else {
                return Err(fail(format!("supply {} at {volts} V is neither rail", supply.pin)));
            };
            rails.insert(supply.pin.clone(), high);
        }
        let mut start = Start { nets: Vec::new(), devices, rails };

        // nets that some state sets
        let mut named: BTreeSet<String> = BTreeSet::new();
        for state in states {
            named.extend(start.levels(state).into_keys());
        }
        named.retain(|net| skip != Some(net.as_str()));

        // deck nodes, one per net and none shared with a port
        let ports: BTreeSet<String> = subckt.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
        let mut taken: BTreeMap<String, String> = BTreeMap::new();
        for name in named {
            let port = subckt.ports.contains(&name);
            let node = if port { name.to_ascii_lowercase() } else { internal_node(&name) };
            if !port && ports.contains(&node) {
                return Err(fail(format!("net {name} becomes node {node}, which is a port")));
            }
            if let Some(first) = taken.insert(node.clone(), name.clone()) {
                return Err(fail(format!("nets {first} and {name} both become node {node}")));
            }
            start.nets.push(Net { name, node, port });
        }
        Ok(start)
    }

    /// Level of every net that the state sets, pins and rails left out.
    pub fn levels(&self, state: &State) -> BTreeMap<String, bool> {
        let mut fixed = self.rails.clone();
        fixed.extend(state.literals.iter().cloned());
        levels(&self.devices, &fixed)
    }

    /// Internal nets, in the order that they are added to the subcircuit's ports.
    pub fn exposed(&self) -> Vec<&Net> {
        self.nets.iter().filter(|net| !net.port).collect()
    }

    /// Deck lines: each net hangs on a low and a high start node, each through a
    /// resistor that starts open. A start node carries a nodeset at its level and
    /// nothing else, so it pulls its net only while ngspice applies nodesets.
    ///
    /// Under the re-solve's shunt an open start node sits near 0 V, and its
    /// 1e30 ohm carries at most vdd/1e30 A (2e-30 A at 1.95 V). A closed one
    /// hangs its own 1e17 ohm shunt on its net, at most vdd/1e17 A (2% of the
    /// 1 fA floor per net), which adds to the re-solve's perturbation.
    pub fn network(&self, vdd: f64) -> Vec<String> {
        let mut lines = Vec::new();
        for Net { node, .. } in &self.nets {
            let [low, high] = resistors(node);
            lines.push(format!("{low:<8} {node}_low {node}  {OPEN_OHM:e}"));
            lines.push(format!("{high:<8} {node}_high {node}  {OPEN_OHM:e}"));
            lines.push(format!(".nodeset v({node}_low)=0 v({node}_high)={vdd}"));
        }
        lines
    }

    /// `alter` commands that start one state: the resistor to the start node at
    /// each net's level closed, every other one open.
    pub fn setting(&self, state: &State) -> Vec<String> {
        self.commands(&self.levels(state))
    }

    /// `alter` commands that open every start resistor.
    pub fn open(&self) -> Vec<String> {
        self.commands(&BTreeMap::new())
    }

    fn commands(&self, levels: &BTreeMap<String, bool>) -> Vec<String> {
        let mut commands = Vec::new();
        for Net { name, node, .. } in &self.nets {
            let [low, high] = resistors(node);
            let (low_ohm, high_ohm) = match levels.get(name) {
                Some(false) => (CONNECTED_OHM, OPEN_OHM),
                Some(true) => (OPEN_OHM, CONNECTED_OHM),
                None => (OPEN_OHM, OPEN_OHM),
            };
            commands.push(format!("alter {low} = {low_ohm:e}"));
            commands.push(format!("alter {high} = {high_ohm:e}"));
        }
        commands
    }
}

fn resistors(node: &str) -> [String; 2] {
    [format!("r_{node}_low"), format!("r_{node}_high")]
}

/// Deck node of an internal net: plain SPICE characters under an `i_` prefix,
/// since sky130's nets carry a `#`.
fn internal_node(name: &str) -> String {
    let plain: String =
        name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c.to_ascii_lowercase() } else { '_' }).collect();
    format!("i_{}", plain.trim_end_matches('_'))
}

/// The subcircuit with its internal start nets added to its ports.
pub fn expose(netlist: &str, start: &Start) -> Result<String> {
    let exposed = start.exposed();
    if exposed.is_empty() {
        return Ok(netlist.to_string());
    }
    let (head, rest) = netlist.split_once('\n').unwrap_or((netlist, ""));
    if !head.trim_start().to_ascii_lowercase().starts_with(".subckt") {
        return Err(Error::Kit(format!("netlist does not open with its .subckt line: '{head}'")));
    }
    let names: Vec<&str> = exposed.iter().map(|net| net.name.as_str()).collect();
    Ok(format!("{head} {}\n{rest}", names.join(" ")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn state(pairs: &[(&str, bool)]) -> State {
        State { literals: pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect() }
    }

    fn kit_cell(kit: &str, corner: &str, cell: &str) -> (Kit, Corner, Subckt) {
        let kit = Kit::load(&root(), kit).unwrap();
        let corner = kit.corner(corner).unwrap().clone();
        let subckt = kit.subckt(&kit.full_name(cell)).unwrap();
        (kit, corner, subckt)
    }

    #[test]
    fn sky130_nand4_1_stack_all_low_and_one_high() {
        let (kit, corner, subckt) = kit_cell("sky130_fd_sc_hd", "ss_n40C_1v60", "nand4_1");
        let all_low = state(&[("A", false), ("B", false), ("C", false), ("D", false)]);
        let start = Start::plan(&kit, &corner, &subckt, &[&all_low], None).unwrap();

        // every stack net floats between off devices, so only Y is set
        let expected: BTreeMap<String, bool> = [("Y".to_string(), true)].into();
        assert_eq!(start.levels(&all_low), expected);

        // with A, B and C high the stack joins Y, which the D PMOS holds high
        let three_high = state(&[("A", true), ("B", true), ("C", true), ("D", false)]);
        let found = start.levels(&three_high);
        for net in ["Y", "a_277_47#", "a_193_47#", "a_109_47#"] {
            assert_eq!(found.get(net), Some(&true), "{net} in {found:?}");
        }

        // D alone high pulls the bottom net low and leaves the rest of the stack floating
        let d_high = state(&[("A", false), ("B", false), ("C", false), ("D", true)]);
        let expected: BTreeMap<String, bool> = [("Y".to_string(), true), ("a_109_47#".to_string(), false)].into();
        assert_eq!(start.levels(&d_high), expected);
    }

    #[test]
    fn sg13g2_nand4_1_stack_all_high() {
        let (kit, corner, subckt) = kit_cell("sg13g2_stdcell", "typ_1p20V_25C", "nand4_1");
        let all_high = state(&[("A", true), ("B", true), ("C", true), ("D", true)]);
        let start = Start::plan(&kit, &corner, &subckt, &[&all_high], None).unwrap();
        let found = start.levels(&all_high);
        for net in ["Y", "net2", "net3", "net5"] {
            assert_eq!(found.get(net), Some(&false), "{net} in {found:?}");
        }
        let nodes: Vec<&str> = start.nets.iter().map(|net| net.node.as_str()).collect();
        assert_eq!(nodes, ["y", "i_net2", "i_net3", "i_net5"]);
    }

    #[test]
    fn network_and_setting_of_one_state() {
        let (kit, corner, subckt) = kit_cell("sky130_fd_sc_hd", "ss_n40C_1v60", "nand4_1");
        let d_high = state(&[("A", false), ("B", false), ("C", false), ("D", true)]);
        let start = Start::plan(&kit, &corner, &subckt, &[&d_high], None).unwrap();
        let lines = start.network(1.6);
        for line in ["r_y_low  y_low y  1e30", "r_i_a_109_47_high i_a_109_47_high i_a_109_47  1e30", ".nodeset v(y_low)=0 v(y_high)=1.6"] {
            assert!(lines.iter().any(|found| found == line), "no line '{line}' in {lines:#?}");
        }
        let commands = start.setting(&d_high);
        assert!(commands.contains(&"alter r_i_a_109_47_low = 1e0".to_string()), "{commands:#?}");
        assert!(commands.contains(&"alter r_y_high = 1e0".to_string()), "{commands:#?}");
        assert_eq!(commands.iter().filter(|command| command.ends_with("= 1e0")).count(), 2, "{commands:#?}");

        // a state that sets neither net leaves both open
        let all_low = state(&[("A", false), ("B", false), ("C", false), ("D", false)]);
        let commands = start.setting(&all_low);
        assert!(commands.contains(&"alter r_i_a_109_47_low = 1e30".to_string()), "{commands:#?}");
        assert!(start.open().iter().all(|command| command.ends_with("= 1e30")));
        assert_eq!(start.open().len(), 2 * start.nets.len());
    }

    #[test]
    fn exposed_nets_join_the_subckt_line() {
        let (kit, corner, subckt) = kit_cell("sky130_fd_sc_hd", "ss_n40C_1v60", "nand4_1");
        let three_high = state(&[("A", true), ("B", true), ("C", true), ("D", false)]);
        let start = Start::plan(&kit, &corner, &subckt, &[&three_high], None).unwrap();
        let text = expose(&subckt.text, &start).unwrap();
        let head = text.lines().next().unwrap();
        assert_eq!(head, ".subckt sky130_fd_sc_hd__nand4_1 A B C D VGND VNB VPB VPWR Y a_109_47# a_193_47# a_277_47#");
        assert_eq!(text.lines().skip(1).collect::<Vec<_>>(), subckt.text.lines().skip(1).collect::<Vec<_>>());
        assert!(expose("X0 a A Y VNB nfet\n.ends\n", &start).is_err());
        assert_eq!(expose(&subckt.text, &Start::none()).unwrap(), subckt.text);
    }

    #[test]
    fn skipped_output_gets_no_network() {
        let (kit, corner, subckt) = kit_cell("sky130_fd_sc_hd", "ss_n40C_1v60", "ebufn_2");
        let enabled = state(&[("A", true), ("TE_B", false)]);
        let with = Start::plan(&kit, &corner, &subckt, &[&enabled], None).unwrap();
        let without = Start::plan(&kit, &corner, &subckt, &[&enabled], Some("Z")).unwrap();
        assert!(with.nets.iter().any(|net| net.name == "Z"), "{:?}", with.nets);
        assert!(!without.nets.iter().any(|net| net.name == "Z"), "{:?}", without.nets);
        assert_eq!(with.nets.len(), without.nets.len() + 1);
    }

    #[test]
    fn a_garbled_device_line_fails_the_plan() {
        let (kit, corner, mut subckt) = kit_cell("sky130_fd_sc_hd", "ss_n40C_1v60", "nand4_1");
        subckt.text = subckt.text.replacen("X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt", "X3 VPWR B Y sky130_fd_pr__pfet_01v8_hvt", 1);
        let err = Start::plan(&kit, &corner, &subckt, &[], None).unwrap_err().to_string();
        assert!(err.contains("sky130_fd_sc_hd__nand4_1") && err.contains("X3 VPWR B Y"), "found: {err}");
    }
}
