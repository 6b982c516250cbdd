/* ---------------------------------------------------------------------------
   inv_1_mean_off.lib : cell_leakage_power 6 % above the states' mean
   ---------------------------------------------------------------------------
   Test input with made-up values. The states are those of inv_1_nw.lib,
   whose mean at 0.5 is 0.06 nW; the written mean is 0.0636 nW. */

library (oracle_mean_off) {
  delay_model          : table_lookup;
  time_unit            : "1ns";
  voltage_unit         : "1V";
  current_unit         : "1uA";
  leakage_power_unit   : "1nW";
  capacitive_load_unit (1, pf);

  cell (sg13g2_inv_1) {
    cell_leakage_power : 0.0636;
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
