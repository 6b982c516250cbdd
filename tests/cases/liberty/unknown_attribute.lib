/* ---------------------------------------------------------------------------
 * unknown_attribute.lib : one attribute outside the Liberty vocabulary
 * ------------------------------------------------------------------------- */

library (unknown_attribute) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    area : 3.75;
    drive_colour : blue;
    leakage_power () {
      when : "A";
      value : 0.5;
    }
    pin (A) {
      direction : input;
    }
  }
}
