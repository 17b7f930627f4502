/* Test input written for newcornerleak's tests: a library of unequal
   leakage values by state, in nW, for the standby hand sum.
   ======================================================================
   standby_tiny.lib  inverter and NAND2 leakage by state
   ====================================================================== */

library (nokit_standby) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.9;
  operating_conditions (nokit_standby) {
    process : 1;
    temperature : 25;
    voltage : 0.9;
  }
  default_operating_conditions : nokit_standby;
  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 9.0;
    leakage_power () {
      when : "!A";
      value : 1.5;
    }
    leakage_power () {
      when : "A";
      value : 3.5;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 5.4432;
    cell_leakage_power : 7.0;
    leakage_power () {
      when : "!A&!B";
      value : 0.11;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.23;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.37;
    }
    leakage_power () {
      when : "A&B";
      value : 0.53;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
