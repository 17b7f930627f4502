// ======================================================================
// standby_tiny.v  three cells for the standby hand sum
// ======================================================================
//
// A test input written for newcornerleak's tests, in the form that
// write_verilog -noattr gives, with cells of standby_tiny.lib.

module standby_tiny(a, b, y0, y1, y2);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  output y0;
  wire y0;
  output y1;
  wire y1;
  output y2;
  wire y2;
  wire n1;
  sg13g2_nand2_1 u1 (
    .A(a),
    .B(b[1]),
    .Y(n1)
  );
  sg13g2_inv_8 u2 (
    .A(n1),
    .Y(y0)
  );
  sg13g2_nand2_1 u3 (
    .A(n1),
    .B(b[0]),
    .Y(y1)
  );
  assign y2 = n1;
endmodule
