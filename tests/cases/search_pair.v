// ======================================================================
// search_pair.v  one inverter, whose two vectors leak unequally
// ======================================================================
//
// A test input written for the standby-vector search, in the form that
// write_verilog -noattr gives, with a cell of standby_tiny.lib.

module search_pair(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_8 u1 (
    .A(a),
    .Y(y)
  );
endmodule
