/* ---------------------------------------------------------------------------
 * unbalanced_close.lib : one brace too many after a pin
 * ------------------------------------------------------------------------- */

library (unbalanced_close) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    pin (A) {
      direction : input;
    }
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
