/* Test input written for newcornerleak's tests: a two-input NOR whose groups
   cover one, two and one states, in nW.
   ======================================================================
   nokit_leakage_nor2.lib  multi-state leakage groups
   ====================================================================== */

library (nokit_leakage_nor2) {
  delay_model : table_lookup;
  leakage_power_unit : "1nW";
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    leakage_power () {
      value : 0.25;
      when : "A";
    }
    leakage_power () {
      value : 0.125;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 0.5;
      when : "!A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
