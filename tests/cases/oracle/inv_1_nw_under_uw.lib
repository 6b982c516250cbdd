/* ---------------------------------------------------------------------------
   inv_1_nw_under_uw.lib : nW-sized leakage under a uW unit
   ---------------------------------------------------------------------------
   Test input with made-up values. The numbers are nanowatt-sized, but the
   library declares microwatts, so every state is 1000 times too large. */

library (oracle_nw_under_uw) {
  delay_model          : table_lookup;
  time_unit            : "1ns";
  voltage_unit         : "1V";
  current_unit         : "1uA";
  leakage_power_unit   : "1uW";
  capacitive_load_unit (1, pf);

  cell (sg13g2_inv_1) {
    cell_leakage_power : 0.06;
    leakage_power () {
      when           : "!A";
      value          : 0.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A";
      value          : 0.08;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type      : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type      : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction          : input;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction          : output;
      function           : "!A";
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
  }
}
