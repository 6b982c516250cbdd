/* -------------------------------------------------------------------------- */
/* mapcheck_sg13g2.lib           four sg13g2 cells, no timing                 */
/* -------------------------------------------------------------------------- */

/* Test input for the mapping check only. Every figure in it is made up. */

library (mapcheck_sg13g2) {
  delay_model         : table_lookup;
  time_unit           : "1ns";
  voltage_unit        : "1V";
  current_unit        : "1uA";
  leakage_power_unit  : "1pW";
  nom_process         : 1;
  nom_temperature     : 25;
  nom_voltage         : 1.2;
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process     : 1;
    voltage     : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;

  cell (sg13g2_nand4_1) {
    area               : 10.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A&B&C&D";
      value          : 1.0;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction          : output;
      function           : "!(A*B*C*D)";
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (sg13g2_buf_8) {
    area               : 20.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A";
      value          : 1.0;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction          : output;
      function           : "A";
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (sg13g2_inv_1) {
    area               : 5.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A";
      value          : 1.0;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction          : output;
      function           : "!(A)";
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (sg13g2_nand2_1) {
    area               : 6.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A&B";
      value          : 1.0;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction          : output;
      function           : "!(A*B)";
      related_power_pin  : VDD;
      related_ground_pin : VSS;
    }
  }
}
