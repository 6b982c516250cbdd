/* ---------------------------------------------------------------------------
 * bad_number.lib : letter O in a leakage value
 * ------------------------------------------------------------------------- */

library (bad_number) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    leakage_power () {
      when : "A";
      value : 0.O5;
    }
  }
}
