/* Test input written for newcornerleak's tests: a leakage_power group with no when.
   ======================================================================
   nokit_leakage_no_when.lib  inverter leakage, one group without when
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
    leakage_power () {
      value : 0.375;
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
