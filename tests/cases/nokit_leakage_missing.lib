/* Test input written for newcornerleak's tests: the state A low left out.
   ======================================================================
   nokit_leakage_missing.lib  inverter leakage, one state missing
   ====================================================================== */

library (nokit_leakage) {
  delay_model : table_lookup;
  leakage_power_unit : "1nW";
  cell (sg13g2_inv_8) {
    area : 18.144;
    leakage_power () {
      value : 0.625;
      when : "A&!Y";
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
