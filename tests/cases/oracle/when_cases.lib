/* ---------------------------------------------------------------------------
   when_cases.lib : leakage groups of a 2-input cell, one fault per cell
   ---------------------------------------------------------------------------
   Test input with made-up values, in pW. Cell good holds every state once,
   in shuffled order and pin order. */

library (oracle_when_cases) {
  delay_model          : table_lookup;
  time_unit            : "1ns";
  voltage_unit         : "1V";
  current_unit         : "1uA";
  leakage_power_unit   : "1pW";
  capacitive_load_unit (1, pf);

  cell (good) {
    leakage_power () {
      when           : "B&A";
      value          : 40;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!B&!A";
      value          : 10;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&!B";
      value          : 30;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!A&B";
      value          : 20;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
    }
  }

  cell (no_when) {
    leakage_power () {
      when           : "!A&!B";
      value          : 10;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!A&B";
      value          : 20;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value          : 30;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&B";
      value          : 40;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
    }
  }

  cell (twice) {
    leakage_power () {
      when           : "!A&!B";
      value          : 10;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!A&B";
      value          : 20;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&!B";
      value          : 30;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&B";
      value          : 40;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "B&A";
      value          : 41;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
    }
  }

  cell (partial) {
    leakage_power () {
      when           : "!A&!B";
      value          : 10;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!A&B";
      value          : 20;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&!B";
      value          : 30;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A";
      value          : 40;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
    }
  }

  cell (unknown_pin) {
    leakage_power () {
      when           : "!A&!B";
      value          : 10;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!A&B";
      value          : 20;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&!B";
      value          : 30;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&C";
      value          : 40;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
    }
  }

  cell (missing_state) {
    leakage_power () {
      when           : "!A&!B";
      value          : 10;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!A&B";
      value          : 20;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&!B";
      value          : 30;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
    }
  }

  cell (garbled_when) {
    leakage_power () {
      when           : "!A&!B";
      value          : 10;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "!A&B";
      value          : 20;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&!B";
      value          : 30;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when           : "A&|B";
      value          : 40;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function  : "!(A&B)";
    }
  }
}
