/* ---------------------------------------------------------------------------
 * unbalanced_open.lib : leakage group never closed
 * ------------------------------------------------------------------------- */

library (unbalanced_open) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    leakage_power () {
      when : "A";
      value : 0.5;
    pin (A) {
      direction : input;
    }
  }
}
