// ======================================================================
// two_flops.v  a small design with two flip-flops, for the mapping tests
// ======================================================================

module two_flops (
    input  wire clk,
    input  wire arm,
    input  wire trip,
    input  wire clear,
    output reg  armed,
    output reg  tripped,
    output wire alarm
);

    always @(posedge clk) begin
        armed   <= arm & ~clear;
        tripped <= (tripped | trip) & armed & ~clear;
    end

    assign alarm = tripped & ~arm;

endmodule
