/* ---------------------------------------------------------------------------
 * no_capacitance_unit.lib : header without capacitive_load_unit
 * ------------------------------------------------------------------------- */

library (no_capacitance_unit) {
  leakage_power_unit : "1nW";
  cell (inv) {
    leakage_power () {
      value : 0.5;
    }
  }
}
