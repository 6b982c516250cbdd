/* -------------------------------------------------------------------------- */
/* mapcheck_sky130.lib           four sky130 cells, no timing                 */
/* -------------------------------------------------------------------------- */

/* Test input for the mapping check only. Every figure in it is made up. */

library (mapcheck_sky130) {
  delay_model         : table_lookup;
  time_unit           : "1ns";
  voltage_unit        : "1V";
  current_unit        : "1uA";
  leakage_power_unit  : "1pW";
  nom_process         : 1;
  nom_temperature     : 25;
  nom_voltage         : 1.8;
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB,  1.8);
  voltage_map (VNB,  0);
  operating_conditions (tt_025C_1v80) {
    process     : 1;
    voltage     : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_1v80;

  cell (sky130_fd_sc_hd__nand4_1) {
    area               : 10.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A&B&C&D";
      value          : 1.0;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (C) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (D) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "(!A) | (!B) | (!C) | (!D)";
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
  }

  cell (sky130_fd_sc_hd__buf_8) {
    area               : 20.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A";
      value          : 1.0;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction          : output;
      function           : "(A)";
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
  }

  cell (sky130_fd_sc_hd__inv_1) {
    area               : 5.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A";
      value          : 1.0;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "(!A)";
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
  }

  cell (sky130_fd_sc_hd__nand2_1) {
    area               : 6.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      when           : "A&B";
      value          : 1.0;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 0.001;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "(!A) | (!B)";
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
  }
}
