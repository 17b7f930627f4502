/* Test input written for newcornerleak's tests: a when that names a pin the cell lacks.
   ======================================================================
   nokit_leakage_garbled_when.lib  inverter leakage, garbled when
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
      when : "!A&Q";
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
