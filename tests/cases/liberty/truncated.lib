/* ---------------------------------------------------------------------------
 * truncated.lib : file ends inside a leakage group
 * ------------------------------------------------------------------------- */

library (truncated) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    leakage_power () {
      when : "A";
      val
