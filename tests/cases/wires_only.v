// ======================================================================
// wires_only.v  a design of wires alone, which maps to no cell
// ======================================================================

module wires_only (
    input  wire       wake,
    input  wire [1:0] mode,
    output wire       wake_out,
    output wire [1:0] mode_out
);

    assign wake_out = wake;
    assign mode_out = mode;

endmodule
