// ---------------------------------------------------------------------------
// timing/write.rs : timing groups, templates and thresholds in Liberty
// ---------------------------------------------------------------------------

use std::fmt::Write as _;

use crate::error::{Error, Result};
use crate::liberty::read::Template;
use crate::liberty::write::Units;

use super::tables::{Arc, CellTiming, Table, Thresholds};

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

fn list(values: &[f64], scale: f64) -> String {
    let text: Vec<String> = values.iter().map(|value| number(value / scale)).collect();
    text.join(", ")
}

// ---- header ----

/// Threshold attributes of the library header, as the kit states them.
pub fn thresholds(thresholds: &Thresholds) -> String {
    let rows = [
        ("input_threshold_pct_fall", thresholds.input_fall_pct),
        ("input_threshold_pct_rise", thresholds.input_rise_pct),
        ("output_threshold_pct_fall", thresholds.output_fall_pct),
        ("output_threshold_pct_rise", thresholds.output_rise_pct),
        ("slew_derate_from_library", thresholds.slew_derate),
        ("slew_lower_threshold_pct_fall", thresholds.slew_lower_fall_pct),
        ("slew_lower_threshold_pct_rise", thresholds.slew_lower_rise_pct),
        ("slew_upper_threshold_pct_fall", thresholds.slew_upper_fall_pct),
        ("slew_upper_threshold_pct_rise", thresholds.slew_upper_rise_pct),
    ];
    let mut out = String::new();
    for (name, value) in rows {
        let _ = writeln!(out, "  {name} : {value};");
    }
    out
}

/// A template of the kit's header, written under its own name. Every table
/// carries its own indices, so the template's index values are only its default.
pub fn template(template: &Template) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "  {} ({}) {{", template.kind, template.name);
    for (index, variable) in template.variables.iter().enumerate() {
        let _ = writeln!(out, "    variable_{} : {variable};", index + 1);
    }
    for (index, values) in [&template.index_1, &template.index_2, &template.index_3].iter().enumerate() {
        if !values.is_empty() {
            let text: Vec<String> = values.iter().map(|value| number(*value)).collect();
            let _ = writeln!(out, "    index_{} (\"{}\");", index + 1, text.join(", "));
        }
    }
    let _ = writeln!(out, "  }}");
    out
}

/// The template that a table is written under. ABC's Liberty reader requires a
/// table's index to have as many values as its template's, so a refined table
/// gets a template of its own shape, named after the kit's with the shape added,
/// and its own index values as the default.
pub fn table_template(kit: &Template, table: &Table, units: &Units) -> Template {
    let (rows, columns) = (table.index_1_s.len(), table.index_2_f.len());
    if kit.index_1.len() == rows && kit.index_2.len() == columns {
        return kit.clone();
    }
    Template {
        kind:      kit.kind.clone(),
        name:      format!("{}__{rows}x{columns}", kit.name),
        variables: kit.variables.clone(),
        index_1:   table.index_1_s.iter().map(|value| value / units.time.1).collect(),
        index_2:   table.index_2_f.iter().map(|value| value / units.capacitance.1).collect(),
        index_3:   Vec::new(),
    }
}

/// Every template that the tables of these arcs are written under, each once.
pub fn templates_of(arcs: &[&Arc], kit: &[Template], units: &Units) -> Result<Vec<Template>> {
    let mut found: Vec<Template> = Vec::new();
    for arc in arcs {
        let own = kit_template(arc, kit)?;
        for written in &arc.tables {
            let template = table_template(own, written, units);
            if !found.iter().any(|kept| kept.name == template.name) {
                found.push(template);
            }
        }
    }
    Ok(found)
}

fn kit_template<'a>(arc: &Arc, kit: &'a [Template]) -> Result<&'a Template> {
    let name = arc
        .template
        .as_deref()
        .ok_or_else(|| Error::Check(format!("arc {} to {} has no template name", arc.related_pin, arc.pin)))?;
    kit.iter()
        .find(|template| template.kind == "lu_table_template" && template.name == name)
        .ok_or_else(|| Error::Kit(format!("the kit's Liberty has no lu_table_template {name}")))
}

// ---- timing groups ----

fn table(out: &mut String, table: &Table, template: &str, units: &Units) -> Result<()> {
    let rows = table.values_s.len();
    if rows != table.index_1_s.len() || table.values_s.iter().any(|row| row.len() != table.index_2_f.len()) {
        return Err(Error::Check(format!(
            "table {} holds {rows} rows for {} by {} index values",
            table.name,
            table.index_1_s.len(),
            table.index_2_f.len()
        )));
    }
    let time_s = units.time.1;
    let cap_f = units.capacitance.1;
    let _ = writeln!(out, "        {} ({template}) {{", table.name);
    let _ = writeln!(out, "          index_1 (\"{}\");", list(&table.index_1_s, time_s));
    let _ = writeln!(out, "          index_2 (\"{}\");", list(&table.index_2_f, cap_f));
    let _ = write!(out, "          values (");
    for (row, values) in table.values_s.iter().enumerate() {
        let separator = if row + 1 == rows { " );" } else { ", \\" };
        if row > 0 {
            let _ = write!(out, "                  ");
        }
        let _ = writeln!(out, "\"{}\"{separator}", list(values, time_s));
    }
    let _ = writeln!(out, "        }}");
    Ok(())
}

fn timing_group(out: &mut String, arc: &Arc, units: &Units, templates: &[Template]) -> Result<()> {
    let own = kit_template(arc, templates)?;
    let _ = writeln!(out, "      timing () {{");
    let _ = writeln!(out, "        related_pin : \"{}\";", arc.related_pin);
    let _ = writeln!(out, "        timing_sense : {};", arc.timing_sense);
    let _ = writeln!(out, "        timing_type : {};", arc.timing_type);
    if let Some(when) = &arc.when {
        let _ = writeln!(out, "        when : \"{when}\";");
        let _ = writeln!(out, "        sdf_cond : \"{when}\";");
    }
    for written in &arc.tables {
        table(out, written, &table_template(own, written, units).name, units)?;
    }
    let _ = writeln!(out, "      }}");
    Ok(())
}

/// Limits and timing groups of one output pin, indented to sit inside its pin group.
pub fn pin_text(timing: &CellTiming, pin: &str, units: &Units, templates: &[Template]) -> Result<String> {
    let mut out = String::new();
    if let Some(limits) = timing.outputs.iter().find(|limits| limits.pin == pin) {
        let _ = writeln!(out, "      max_capacitance : {};", number(limits.max_capacitance_f / units.capacitance.1));
        let _ = writeln!(out, "      max_transition : {};", number(limits.max_transition_s / units.time.1));
    }
    for arc in timing.arcs.iter().filter(|arc| arc.pin == pin) {
        timing_group(&mut out, arc, units, templates)?;
    }
    Ok(out)
}

/// Puts text at the end of one pin group of a cell fragment, whose groups the
/// leakage writer indents by four spaces.
pub fn insert(fragment: &str, pin: &str, text: &str) -> Result<String> {
    let opening = format!("    pin ({pin}) {{\n");
    let start = fragment
        .find(&opening)
        .ok_or_else(|| Error::Check(format!("the cell fragment has no pin group {pin}")))?;
    let body = start + opening.len();
    let close = fragment[body..]
        .find("\n    }\n")
        .map(|offset| body + offset + 1)
        .ok_or_else(|| Error::Check(format!("pin group {pin} of the cell fragment never closes")))?;
    let mut out = String::with_capacity(fragment.len() + text.len());
    out.push_str(&fragment[..close]);
    out.push_str(text);
    out.push_str(&fragment[close..]);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::timing::tables::{Cost, OutputLimits};

    fn units() -> Units {
        Units {
            time:          ("1ns".into(), 1e-9),
            voltage:       ("1V".into(), 1.0),
            current:       ("1uA".into(), 1e-6),
            leakage_power: ("1pW".into(), 1e-12),
            capacitance:   ("1pF".into(), 1e-12),
        }
    }

    fn timing() -> CellTiming {
        let table = |name: &str, base: f64| Table {
            name:      name.into(),
            index_1_s: vec![10e-12, 100e-12],
            index_2_f: vec![1e-15, 5e-15, 20e-15],
            values_s:  vec![vec![base, base * 2.0, base * 3.0], vec![base * 4.0, base * 5.0, base * 6.0]],
        };
        CellTiming {
            key:        "key".into(),
            kit:        "nokit".into(),
            corner:     "tt".into(),
            cell:       "nokit_inv_1".into(),
            ngspice:    "ngspice-45".into(),
            options:    String::new(),
            thresholds: crate::timing::tables::TEST_THRESHOLDS,
            left_out:   Vec::new(),
            arcs:       vec![Arc {
                pin:          "Y".into(),
                related_pin:  "A".into(),
                timing_type:  "combinational".into(),
                timing_sense: "negative_unate".into(),
                when:         None,
                template:     Some("delay_7x7".into()),
                side_states:  vec![String::new()],
                tables:       vec![table("cell_rise", 10e-12), table("rise_transition", 1e-12)],
            }],
            outputs:    vec![OutputLimits { pin: "Y".into(), max_capacitance_f: 20e-15, max_transition_s: 100e-12 }],
            cost:       Cost::default(),
        }
    }

    fn kit_templates() -> Vec<Template> {
        vec![Template {
            kind:      "lu_table_template".into(),
            name:      "delay_7x7".into(),
            variables: vec!["input_net_transition".into(), "total_output_net_capacitance".into()],
            index_1:   vec![0.01, 0.1],
            index_2:   vec![0.001, 0.005, 0.02],
            index_3:   Vec::new(),
        }]
    }

    #[test]
    fn tables_are_written_in_the_library_units_row_by_slew() {
        let text = pin_text(&timing(), "Y", &units(), &kit_templates()).unwrap();
        assert!(text.contains("max_capacitance : 2.000000e-2;"), "text:\n{text}");
        assert!(text.contains("index_1 (\"1.000000e-2, 1.000000e-1\");"), "text:\n{text}");
        assert!(text.contains("index_2 (\"1.000000e-3, 5.000000e-3, 2.000000e-2\");"), "text:\n{text}");
        // 10 ps, 20 ps, 30 ps in the first row, at the first slew
        assert!(text.contains("values (\"1.000000e-2, 2.000000e-2, 3.000000e-2\", \\"), "text:\n{text}");
        assert!(text.contains("cell_rise (delay_7x7)"), "text:\n{text}");
    }

    #[test]
    fn a_table_of_the_wrong_shape_fails() {
        let mut timing = timing();
        timing.arcs[0].tables[0].values_s.pop();
        assert!(pin_text(&timing, "Y", &units(), &kit_templates()).is_err(), "a short table was written");
    }

    #[test]
    fn a_table_of_another_shape_gets_a_template_of_its_own() {
        let mut timing = timing();
        let same = templates_of(&timing.arcs.iter().collect::<Vec<_>>(), &kit_templates(), &units()).unwrap();
        assert_eq!(same.iter().map(|t| t.name.as_str()).collect::<Vec<_>>(), ["delay_7x7"]);

        // a third slew row: 3 by 3 under a template of that shape, with the table's index
        for table in &mut timing.arcs[0].tables {
            table.index_1_s.push(1e-9);
            table.values_s.push(vec![1e-10, 2e-10, 3e-10]);
        }
        let shaped = templates_of(&timing.arcs.iter().collect::<Vec<_>>(), &kit_templates(), &units()).unwrap();
        assert_eq!(shaped.len(), 1, "templates {shaped:?}");
        assert_eq!(shaped[0].name, "delay_7x7__3x3");
        assert_eq!(shaped[0].index_1.len(), 3, "index_1 {:?}", shaped[0].index_1);
        assert!((shaped[0].index_1[2] - 1.0).abs() < 1e-12, "index_1 {:?} in ns", shaped[0].index_1);
        let text = pin_text(&timing, "Y", &units(), &kit_templates()).unwrap();
        assert!(text.contains("cell_rise (delay_7x7__3x3)"), "text:\n{text}");

        let missing = pin_text(&timing, "Y", &units(), &[]).unwrap_err().to_string();
        assert!(missing.contains("delay_7x7"), "message: {missing}");
    }

    #[test]
    fn text_goes_at_the_end_of_its_pin_group() {
        let fragment = "  cell (x) {\n    pin (Y) {\n      direction : output;\n    }\n    pin (A) {\n      direction : input;\n    }\n  }\n";
        let out = insert(fragment, "Y", "      timing () {\n      }\n").unwrap();
        assert_eq!(
            out,
            "  cell (x) {\n    pin (Y) {\n      direction : output;\n      timing () {\n      }\n    }\n    pin (A) {\n      direction : input;\n    }\n  }\n"
        );
        assert!(insert(fragment, "Z", "").is_err(), "a missing pin group passed");
    }
}
