/* ---------------------------------------------------------------------------
 * handmade.lib : hand-written library in the foldleak layout
 * ------------------------------------------------------------------------- */

library (handmade_tt) {
  comment : "hand-written reader case, values are made up";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0000000000, "pf");
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : typical;
  operating_conditions (typical) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VPWR, 1.8);
  voltage_map ("VGND", 0.0);

  /* ---- inverter ---- */
  cell (inv) {
    area : 3.75;
    cell_leakage_power : 5.000000e-1;
    leakage_power () {
      when : "!A";
      value : 0.25;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.75;
      related_pg_pin : "VPWR";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0021;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }

  /* ---- two-input nand, one group for both inputs ---- */
  cell ("nand2") {
    area : 5;
    cell_leakage_power : 1.25e-1;
    leakage_power () {
      when : "!A&!B";
      value : 0.1;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.2;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.05;
    }
    leakage_power () {
      when : "A&B";
      value : 0.15;
    }
    pin (A, B) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }

  /* ---- three-state buffer ---- */
  cell (ebuf) {
    area : 11.25;
    cell_leakage_power : 2.5;
    leakage_power () {
      when : "A&!TE_B";
      value : 1.5;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&!TE_B";
      value : 2.5;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "TE_B&Z";
      value : 3.5;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "TE_B&!Z";
      value : 2;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.003;
    }
  }

  /* ---- flip-flop with reset ---- */
  cell (dff) {
    area : 20;
    cell_leakage_power : 4;
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 3;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 5;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  /* ---- latch ---- */
  cell (dlat) {
    area : 15;
    cell_leakage_power : 2;
    leakage_power () {
      when : "GATE&D&Q";
      value : 2;
    }
    latch ("IQ", "IQN") {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
