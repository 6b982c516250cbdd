// ---------------------------------------------------------------------------
// study/fit/netlist.rs : transistors, device types and N of a cell
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::kit::kit::ReferenceDevice;
use crate::study::audit::spice_number;

/// One transistor line of a cell's subcircuit, with w and l as written.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub kind: String,
    pub nodes: [String; 4],
    pub w: String,
    pub l: String,
    pub fingers: f64,
    pub multiplier: f64,
}

impl Transistor {
    /// Width and length in metres at the netlist's length scale.
    pub fn size_m(&self, scale: f64) -> Result<(f64, f64)> {
        let number = |text: &str| {
            spice_number(text)
                .filter(|value| *value > 0.0)
                .ok_or_else(|| Error::Kit(format!("device {}: '{text}' is not a positive size", self.name)))
        };
        Ok((number(&self.w)? * scale, number(&self.l)? * scale))
    }
}

/// Every transistor of a subcircuit, `X` instances of a device subcircuit and `M`
/// lines alike. Any other element fails, because N would miss it.
pub fn transistors(cell: &str, subckt: &str) -> Result<Vec<Transistor>> {
    let mut found = Vec::new();
    for line in subckt.lines() {
        let line = line.trim();
        let lower = line.to_ascii_lowercase();
        if line.is_empty() || line.starts_with('*') || lower.starts_with(".subckt") || lower.starts_with(".ends") {
            continue;
        }
        let fail = |message: &str| Error::Kit(format!("{cell}: netlist line '{line}' {message}"));
        if !matches!(lower.chars().next(), Some('x' | 'm')) {
            return Err(fail("is not a transistor"));
        }

        // four nodes and a device type before the parameters
        let words: Vec<&str> = line.split_whitespace().collect();
        let positional: Vec<&str> = words.iter().copied().take_while(|word| !word.contains('=')).collect();
        if positional.len() != 6 {
            return Err(fail("does not have four nodes and a device type"));
        }

        let mut parameters: BTreeMap<String, String> = BTreeMap::new();
        for word in &words[positional.len()..] {
            let Some((name, value)) = word.split_once('=') else {
                return Err(fail(&format!("has '{word}', which is not a name=value parameter")));
            };
            if parameters.insert(name.to_ascii_lowercase(), value.to_string()).is_some() {
                return Err(fail(&format!("gives {name} twice")));
            }
        }
        let count = |names: [&str; 2]| -> Result<f64> {
            let given: Vec<&String> = names.iter().filter_map(|name| parameters.get(*name)).collect();
            match given.as_slice() {
                [] => Ok(1.0),
                [text] => spice_number(text)
                    .filter(|value| *value >= 1.0 && value.fract() == 0.0)
                    .ok_or_else(|| fail(&format!("gives {} = {text}, which is not a whole count", names.join(" or ")))),
                _ => Err(fail(&format!("gives both {}", names.join(" and ")))),
            }
        };
        let size = |name: &str| parameters.get(name).cloned().ok_or_else(|| fail(&format!("has no {name}")));
        found.push(Transistor {
            name: positional[0].to_string(),
            kind: positional[5].to_string(),
            nodes: [positional[1], positional[2], positional[3], positional[4]].map(str::to_string),
            w: size("w")?,
            l: size("l")?,
            fingers: count(["ng", "nf"])?,
            multiplier: count(["m", "mult"])?,
        });
    }
    if found.is_empty() {
        return Err(Error::Kit(format!("{cell}: subcircuit holds no transistor")));
    }
    Ok(found)
}

/// Transistor count of the static power model: fingers times multiplier, summed.
pub fn transistor_count(transistors: &[Transistor]) -> f64 {
    transistors.iter().map(|t| t.fingers * t.multiplier).sum()
}

/// The reference devices that a cell's transistors use, in the kit's order. A device
/// type with no reference device fails.
pub fn devices_used<'a>(cell: &str, transistors: &[Transistor], devices: &'a [ReferenceDevice]) -> Result<Vec<&'a ReferenceDevice>> {
    for transistor in transistors {
        if !devices.iter().any(|device| device.kind.eq_ignore_ascii_case(&transistor.kind)) {
            let known: Vec<&str> = devices.iter().map(|device| device.kind.as_str()).collect();
            return Err(Error::Kit(format!(
                "{cell} uses device type {} ({}), which has no reference device (reference devices: {})",
                transistor.kind,
                transistor.name,
                if known.is_empty() { "none".to_string() } else { known.join(", ") }
            )));
        }
    }
    Ok(devices
        .iter()
        .filter(|device| transistors.iter().any(|t| t.kind.eq_ignore_ascii_case(&device.kind)))
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::kit::Kit;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn sg13g2_buf_8_counts_22_fingers_on_4_lines() {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let subckt = kit.subckt("sg13g2_buf_8").unwrap();
        let found = transistors("sg13g2_buf_8", &subckt.text).unwrap();
        assert_eq!(found.len(), 4, "found {found:?}");
        assert_eq!(transistor_count(&found), 22.0);
    }

    #[test]
    fn sky130_buf_8_counts_one_per_line() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let subckt = kit.subckt("sky130_fd_sc_hd__buf_8").unwrap();
        let found = transistors("sky130_fd_sc_hd__buf_8", &subckt.text).unwrap();
        assert_eq!((found.len(), transistor_count(&found)), (22, 22.0));
    }

    #[test]
    fn fingers_and_multiplier_multiply() {
        let text = ".subckt c A Y VDD VSS\nXN0 Y A VSS VSS nmos w=2u l=0.13u ng=3 m=2\nM1 Y A VDD VDD pmos w=1u l=0.13u\n.ends\n";
        let found = transistors("c", text).unwrap();
        assert_eq!(transistor_count(&found), 7.0);
        assert_eq!(found[1].kind, "pmos");
        let (w, l) = found[0].size_m(1.0).unwrap();
        assert!((w - 2e-6).abs() < 1e-18 && (l - 0.13e-6).abs() < 1e-18, "found {w:e} {l:e}");
    }

    #[test]
    fn sky130_storage_cells_use_special_nfet() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        for cell in ["dlxtp_1", "sdfxtp_1"] {
            let full = kit.full_name(cell);
            let found = transistors(&full, &kit.subckt(&full).unwrap().text).unwrap();
            let used = devices_used(&full, &found, &kit.devices).unwrap();
            assert!(used.iter().any(|d| d.kind == "sky130_fd_pr__special_nfet_01v8"), "{cell} uses {used:?}");
        }
    }

    #[test]
    fn device_type_without_reference_device_fails() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let text = ".subckt odd A Y VGND VNB VPB VPWR\n\
                    X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
                    X1 Y A VPWR VPB sky130_fd_pr__nfet_01v8_hvt w=650000u l=150000u\n.ends\n";
        let found = transistors("odd", text).unwrap();
        let err = devices_used("odd", &found, &kit.devices).unwrap_err().to_string();
        for word in ["odd uses device type sky130_fd_pr__nfet_01v8_hvt", "(X1)", "no reference device"] {
            assert!(err.contains(word), "no '{word}' in: {err}");
        }
    }

    #[test]
    fn garbled_lines_fail() {
        let cases = [
            ("R1 A Y 1k", "is not a transistor"),
            ("X1 Y A VSS nmos w=1u l=1u", "four nodes and a device type"),
            ("X1 Y A VSS VSS nmos w=1u l=1u ng=1.5", "not a whole count"),
            ("X1 Y A VSS VSS nmos w=1u l=1u ng=0", "not a whole count"),
            ("X1 Y A VSS VSS nmos w=1u l=1u ng=2 nf=2", "gives both ng and nf"),
            ("X1 Y A VSS VSS nmos l=1u", "has no w"),
            ("X1 Y A VSS VSS nmos w=1u l=1u w=2u", "gives w twice"),
        ];
        for (line, expected) in cases {
            let text = format!(".subckt c A Y VDD VSS\n{line}\n.ends\n");
            let err = transistors("c", &text).unwrap_err().to_string();
            assert!(err.contains(expected), "'{line}': found '{err}', expected '{expected}'");
        }
        assert!(transistors("c", ".subckt c A Y\n.ends\n").is_err(), "an empty subcircuit passed");
    }
}
