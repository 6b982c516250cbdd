// ---------------------------------------------------------------------------
// logic/switch.rs : switch-level levels of a cell's nets
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub channel: Channel,
}

/// Channel of a transistor model, by the words both kits use in their model names.
pub fn channel(model: &str) -> Option<Channel> {
    let lower = model.to_ascii_lowercase();
    let has = |words: &[&str]| words.iter().any(|word| lower.contains(word));
    match (has(&["nfet", "nmos"]), has(&["pfet", "pmos"])) {
        (true, false) => Some(Channel::N),
        (false, true) => Some(Channel::P),
        _ => None,
    }
}

/// Transistors of one subcircuit, from its text with continuation lines joined.
/// Every element line must be a transistor `NAME D G S B MODEL ...`, so that no
/// connection is left out of the levels unseen.
pub fn devices(subckt: &str) -> Result<Vec<Device>, String> {
    let mut found = Vec::new();
    for (number, line) in subckt.lines().enumerate() {
        let text = line.trim();
        if text.is_empty() || text.starts_with('*') || text.starts_with('.') {
            continue;
        }
        let words: Vec<&str> = text.split_whitespace().collect();
        let fail = |reason: &str| format!("line {} '{text}': {reason}", number + 1);
        if !words[0].starts_with(['X', 'x', 'M', 'm']) {
            return Err(fail("not a transistor"));
        }
        if words.len() < 6 || words[1..6].iter().any(|word| word.contains('=')) {
            return Err(fail("a transistor needs drain, gate, source, body and model"));
        }
        let channel = channel(words[5]).ok_or_else(|| fail(&format!("model {} is neither an NMOS nor a PMOS", words[5])))?;
        found.push(Device {
            drain: words[1].to_string(),
            gate: words[2].to_string(),
            source: words[3].to_string(),
            channel,
        });
    }
    if found.is_empty() {
        return Err("the subcircuit holds no transistor".to_string());
    }
    Ok(found)
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Conduction {
    On,
    Off,
    Unknown,
}

fn conduction(device: &Device, levels: &BTreeMap<String, bool>) -> Conduction {
    match levels.get(&device.gate) {
        None => Conduction::Unknown,
        Some(&high) if high == (device.channel == Channel::N) => Conduction::On,
        Some(_) => Conduction::Off,
    }
}

/// Levels of the nets that `fixed` (rails, wells and the state's pins) leaves free.
/// A net that conducting devices join to fixed nets at one level only, and that
/// no device of unknown gate could join to the other, takes that level. Levels
/// are found again until none changes, because a net found in one pass drives
/// gates in the next. Nets without a level are left out.
pub fn levels(devices: &[Device], fixed: &BTreeMap<String, bool>) -> BTreeMap<String, bool> {
    let mut nets: BTreeSet<&str> = BTreeSet::new();
    for device in devices {
        nets.extend([device.drain.as_str(), device.gate.as_str(), device.source.as_str()]);
    }
    let free: Vec<&str> = nets.into_iter().filter(|net| !fixed.contains_key(*net)).collect();

    let mut known = fixed.clone();
    loop {
        let mut found = BTreeMap::new();
        for net in &free {
            if known.contains_key(*net) {
                continue;
            }
            let sure = reach(devices, &known, net, false);
            let maybe = reach(devices, &known, net, true);
            if sure.len() == 1 && maybe == sure {
                found.insert(net.to_string(), *sure.iter().next().expect("one level"));
            }
        }
        if found.is_empty() {
            break;
        }
        known.extend(found);
    }
    known.into_iter().filter(|(net, _)| !fixed.contains_key(net)).collect()
}

/// Levels of the known nets that `net` reaches through devices that are on, or
/// also through those of unknown gate. The walk stops at known nets, because a
/// net found in an earlier pass reaches one level only.
fn reach(devices: &[Device], known: &BTreeMap<String, bool>, net: &str, unknown_conducts: bool) -> BTreeSet<bool> {
    let mut levels = BTreeSet::new();
    let mut seen: BTreeSet<&str> = BTreeSet::from([net]);
    let mut open = vec![net];
    while let Some(at) = open.pop() {
        for device in devices {
            let passes = match conduction(device, known) {
                Conduction::On => true,
                Conduction::Unknown => unknown_conducts,
                Conduction::Off => false,
            };
            if !passes {
                continue;
            }
            let other = if device.drain == at {
                device.source.as_str()
            } else if device.source == at {
                device.drain.as_str()
            } else {
                continue;
            };
            if !seen.insert(other) {
                continue;
            }
            match known.get(other) {
                Some(&level) => {
                    levels.insert(level);
                }
                None => open.push(other),
            }
        }
    }
    levels
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixed(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(net, level)| (net.to_string(), *level)).collect()
    }

    const RAILS: [(&str, bool); 2] = [("VDD", true), ("VSS", false)];

    fn with_rails(pins: &[(&str, bool)]) -> BTreeMap<String, bool> {
        fixed(&[&RAILS[..], pins].concat())
    }

    const INVERTER: &str = ".subckt inv A Y VDD VSS\n\
        MP Y A VDD VDD pmos_made_up w=1u l=0.15u\n\
        MN Y A VSS VSS nmos_made_up w=1u l=0.15u\n\
        .ends\n";

    const INVERTER_SWAPPED: &str = ".subckt inv A Y VDD VSS\n\
        XN VSS A Y VSS nfet_made_up w=1u l=0.15u\n\
        XP VDD A Y VDD pfet_made_up w=1u l=0.15u\n\
        .ends\n";

    #[test]
    fn inverter_in_both_device_orders() {
        for text in [INVERTER, INVERTER_SWAPPED] {
            let devices = devices(text).unwrap();
            assert_eq!(levels(&devices, &with_rails(&[("A", false)])), fixed(&[("Y", true)]), "A low in\n{text}");
            assert_eq!(levels(&devices, &with_rails(&[("A", true)])), fixed(&[("Y", false)]), "A high in\n{text}");
        }
    }

    const NAND2: &str = ".subckt nand2 A B Y VDD VSS\n\
        MPA Y A VDD VDD pmos w=1u l=0.15u\n\
        MPB VDD B Y VDD pmos w=1u l=0.15u\n\
        MNA Y A mid VSS nmos w=1u l=0.15u\n\
        MNB mid B VSS VSS nmos w=1u l=0.15u\n\
        .ends\n";

    #[test]
    fn nand2_stack_levels() {
        let devices = devices(NAND2).unwrap();
        let found = |a: bool, b: bool| levels(&devices, &with_rails(&[("A", a), ("B", b)]));
        // the stack's middle net follows the bottom device, or floats with both off
        assert_eq!(found(false, false), fixed(&[("Y", true)]));
        assert_eq!(found(true, false), fixed(&[("Y", true), ("mid", true)]));
        assert_eq!(found(false, true), fixed(&[("Y", true), ("mid", false)]));
        assert_eq!(found(true, true), fixed(&[("Y", false), ("mid", false)]));
    }

    #[test]
    fn nand2_in_reversed_device_order() {
        let reversed: String = {
            let lines: Vec<&str> = NAND2.lines().collect();
            let mut body: Vec<&str> = lines[1..lines.len() - 1].to_vec();
            body.reverse();
            [&[lines[0]][..], &body, &[lines[lines.len() - 1]]].concat().join("\n")
        };
        let forward = devices(NAND2).unwrap();
        let backward = devices(&reversed).unwrap();
        for (a, b) in [(false, false), (true, false), (false, true), (true, true)] {
            let pins = with_rails(&[("A", a), ("B", b)]);
            assert_eq!(levels(&forward, &pins), levels(&backward, &pins), "A {a} B {b}");
        }
    }

    #[test]
    fn floating_and_contending_nets_have_no_level() {
        // float: one off device to each rail; fight: one on device to each rail
        let text = ".subckt odd A B VDD VSS\n\
            MN1 float A VSS VSS nmos\n\
            MP1 float B VDD VDD pmos\n\
            MN2 fight B VSS VSS nmos\n\
            MP2 fight A VDD VDD pmos\n\
            .ends\n";
        let devices = devices(text).unwrap();
        assert_eq!(levels(&devices, &with_rails(&[("A", false), ("B", true)])), BTreeMap::new());

        // the same nets driven one way each once A and B agree
        let found = levels(&devices, &with_rails(&[("A", true), ("B", true)]));
        assert_eq!(found, fixed(&[("float", false), ("fight", false)]));
    }

    #[test]
    fn a_device_of_unknown_gate_leaves_its_net_unknown() {
        // g floats, so the device it drives might join out to VDD against the on NMOS
        let text = ".subckt odd A VDD VSS\n\
            MN1 g A VSS VSS nmos\n\
            MP1 g A VDD VDD pmos_off_by_a\n\
            MN2 out VDD VSS VSS nmos\n\
            MP2 out g VDD VDD pmos\n\
            .ends\n";
        let devices = devices(text).unwrap();
        let found = levels(&devices, &with_rails(&[("A", true)]));
        assert_eq!(found, fixed(&[("g", false)]), "g low turns MP2 on against MN2");

        // with g unknown, out could reach both rails
        let floating_gate = ".subckt odd VDD VSS\nMN2 out VDD VSS VSS nmos\nMP2 out g VDD VDD pmos\n.ends\n";
        let found = levels(&super::devices(floating_gate).unwrap(), &with_rails(&[]));
        assert_eq!(found, BTreeMap::new());
    }

    #[test]
    fn levels_carry_through_later_gates() {
        // two inverters, the second listed first
        let text = ".subckt buf A X VDD VSS\n\
            MP2 X Y VDD VDD pmos\n\
            MN2 X Y VSS VSS nmos\n\
            MP1 Y A VDD VDD pmos\n\
            MN1 Y A VSS VSS nmos\n\
            .ends\n";
        let devices = devices(text).unwrap();
        assert_eq!(levels(&devices, &with_rails(&[("A", true)])), fixed(&[("Y", false), ("X", true)]));
    }

    #[test]
    fn pass_device_takes_the_level_of_its_input() {
        let text = ".subckt pass D S Y VDD VSS\nMN Y S D VSS nmos\n.ends\n";
        let devices = devices(text).unwrap();
        assert_eq!(levels(&devices, &with_rails(&[("D", true), ("S", true)])), fixed(&[("Y", true)]));
        assert_eq!(levels(&devices, &with_rails(&[("D", true), ("S", false)])), BTreeMap::new());
    }

    #[test]
    fn garbled_device_lines_fail() {
        for (line, words) in [
            ("MN Y A VSS nmos", "drain, gate, source, body and model"),
            ("MN Y A VSS VSS w=1u l=0.15u", "drain, gate, source, body and model"),
            ("MN Y A VSS VSS resistor_made_up w=1u", "neither an NMOS nor a PMOS"),
            ("XU Y A VSS VSS sky130_fd_sc_hd__inv_1", "neither an NMOS nor a PMOS"),
            ("R1 Y VSS 1k", "not a transistor"),
        ] {
            let text = format!(".subckt odd A Y VDD VSS\nMP Y A VDD VDD pmos\n{line}\n.ends\n");
            let err = devices(&text).unwrap_err();
            assert!(err.contains(words) && err.contains("line 3"), "'{line}' gave: {err}");
        }
        assert!(devices(".subckt empty A\n.ends\n").unwrap_err().contains("no transistor"));
    }

    #[test]
    fn channels_of_both_kits() {
        for (model, expected) in [
            ("sky130_fd_pr__nfet_01v8", Some(Channel::N)),
            ("sky130_fd_pr__special_nfet_01v8", Some(Channel::N)),
            ("sky130_fd_pr__pfet_01v8_hvt", Some(Channel::P)),
            ("sg13_lv_nmos", Some(Channel::N)),
            ("sg13_lv_pmos", Some(Channel::P)),
            ("sky130_fd_sc_hd__inv_1", None),
        ] {
            assert_eq!(channel(model), expected, "{model}");
        }
    }
}
