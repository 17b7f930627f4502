/* Test input written for newcornerleak's tests: a library with no leakage_power_unit.
   ======================================================================
   nokit_leakage_no_unit.lib  inverter leakage without a power unit
   ====================================================================== */

library (nokit_leakage) {
  delay_model : table_lookup;
  cell (sg13g2_inv_8) {
    area : 18.144;
    leakage_power () {
      value : 0.625;
      when : "A&!Y";
    }
    leakage_power () {
      value : 0.375;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
}
