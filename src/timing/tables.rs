// ---------------------------------------------------------------------------
// timing/tables.rs : timing results of one cell and corner
// ---------------------------------------------------------------------------

use serde::{Deserialize, Serialize};

/// Contents of `timing.json` beside a cell's `results.json`. Times are in
/// seconds and loads in farads until the writer converts them once.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellTiming {
    pub key:        String,
    pub kit:        String,
    pub corner:     String,
    /// full cell name, as the kit's Liberty spells it
    pub cell:       String,
    pub ngspice:    String,
    /// options sent in the session before the first `tran`
    pub options:    String,
    pub thresholds: Thresholds,
    pub arcs:       Vec<Arc>,
    /// arcs whose tables missed, left out of the library and listed by name
    #[serde(default)]
    pub left_out:   Vec<LeftOut>,
    pub outputs:    Vec<OutputLimits>,
    pub cost:       Cost,
}

/// Delay and slew thresholds in percent of the swing, read from the kit's header.
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub struct Thresholds {
    pub input_rise_pct:      f64,
    pub input_fall_pct:      f64,
    pub output_rise_pct:     f64,
    pub output_fall_pct:     f64,
    pub slew_lower_rise_pct: f64,
    pub slew_lower_fall_pct: f64,
    pub slew_upper_rise_pct: f64,
    pub slew_upper_fall_pct: f64,
    pub slew_derate:         f64,
}

/// The thresholds of both kits' headers, for tests.
#[cfg(test)]
pub(crate) const TEST_THRESHOLDS: Thresholds = Thresholds {
    input_rise_pct:      50.0,
    input_fall_pct:      50.0,
    output_rise_pct:     50.0,
    output_fall_pct:     50.0,
    slew_lower_rise_pct: 20.0,
    slew_lower_fall_pct: 20.0,
    slew_upper_rise_pct: 80.0,
    slew_upper_fall_pct: 80.0,
    slew_derate:         1.0,
};

/// One `timing()` group of an output pin.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Arc {
    pub pin:          String,
    pub related_pin:  String,
    pub timing_type:  String,
    pub timing_sense: String,
    /// written as `when` and as `sdf_cond` of the same text
    pub when:         Option<String>,
    /// the kit's template name for these tables
    pub template:     Option<String>,
    /// side states that gave the delays, as `when` strings
    pub side_states:  Vec<String>,
    pub tables:       Vec<Table>,
}

/// One table: `index_1` is the input transition, `index_2` the output load, and
/// `values_s[i][j]` the entry at `index_1_s[i]` and `index_2_f[j]`.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Table {
    /// cell_rise, cell_fall, rise_transition or fall_transition
    pub name:      String,
    pub index_1_s: Vec<f64>,
    pub index_2_f: Vec<f64>,
    pub values_s:  Vec<Vec<f64>>,
}

/// An arc left out of the library, with the reason its tables failed.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LeftOut {
    /// `RELATED-PIN-TYPE-SENSE`, with `-when-STATE` for a conditional arc
    pub arc:    String,
    pub reason: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct OutputLimits {
    pub pin:               String,
    pub max_capacitance_f: f64,
    pub max_transition_s:  f64,
}

/// Transients run, and the time they took in this worker.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct Cost {
    pub transients:                   usize,
    pub transients_before_refinement: usize,
    pub cpu_s:                        f64,
    pub per_transient_s:              f64,
}
