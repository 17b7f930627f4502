/* Test input written for newcornerleak's tests: both states of the inverter, in nW.
   ======================================================================
   nokit_leakage.lib  inverter leakage by state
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
