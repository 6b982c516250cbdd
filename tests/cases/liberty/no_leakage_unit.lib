/* ---------------------------------------------------------------------------
 * no_leakage_unit.lib : header without leakage_power_unit
 * ------------------------------------------------------------------------- */

library (no_leakage_unit) {
  capacitive_load_unit (1, pf);
  cell (inv) {
    leakage_power () {
      value : 0.5;
    }
  }
}
