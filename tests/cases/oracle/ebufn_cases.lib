/* ---------------------------------------------------------------------------
   ebufn_cases.lib : leakage groups of a three-state buffer, one fault per cell
   ---------------------------------------------------------------------------
   Test input with made-up values, in pW. Cell good holds every state once, in
   shuffled order, the disabled ones naming Z. */

library (oracle_ebufn_cases) {
  delay_model          : table_lookup;
  time_unit            : "1ns";
  voltage_unit         : "1V";
  current_unit         : "1uA";
  leakage_power_unit   : "1pW";
  capacitive_load_unit (1, pf);

  cell (good) {
    leakage_power () { when : "A&TE_B&Z";   value : 4;  related_pg_pin : VPWR; }
    leakage_power () { when : "!A&!TE_B";   value : 10; related_pg_pin : VPWR; }
    leakage_power () { when : "Z&!A&TE_B";  value : 2;  related_pg_pin : VPWR; }
    leakage_power () { when : "A&!TE_B";    value : 20; related_pg_pin : VPWR; }
    leakage_power () { when : "!A&TE_B&!Z"; value : 1;  related_pg_pin : VPWR; }
    leakage_power () { when : "A&TE_B&!Z";  value : 3;  related_pg_pin : VPWR; }
    pin (A)    { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z)    { direction : output; function : "A"; three_state : "TE_B"; }
  }

  cell (open_when) {
    leakage_power () { when : "!A&!TE_B";   value : 10; related_pg_pin : VPWR; }
    leakage_power () { when : "!A&TE_B";    value : 1;  related_pg_pin : VPWR; }
    leakage_power () { when : "A&!TE_B";    value : 20; related_pg_pin : VPWR; }
    leakage_power () { when : "A&TE_B&!Z";  value : 3;  related_pg_pin : VPWR; }
    leakage_power () { when : "A&TE_B&Z";   value : 4;  related_pg_pin : VPWR; }
    pin (A)    { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z)    { direction : output; function : "A"; three_state : "TE_B"; }
  }

  cell (enabled_with_z) {
    leakage_power () { when : "!A&!TE_B&Z"; value : 10; related_pg_pin : VPWR; }
    pin (A)    { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z)    { direction : output; function : "A"; three_state : "TE_B"; }
  }
}
