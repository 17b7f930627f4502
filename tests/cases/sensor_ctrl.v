// ======================================================================
// sensor_ctrl.v  sensor control logic, a synthesis test input
// ======================================================================
//
// A test input written for the mapping and standby power checks of
// newcornerleak. It is combinational only, because the libraries hold
// neither flip-flops nor tie cells.

module sensor_ctrl (
    input  wire       global_en,
    input  wire [3:0] flag,
    input  wire [3:0] enable,
    input  wire [2:0] level,
    input  wire [2:0] threshold,
    input  wire [3:0] sample,
    input  wire       parity_in,
    input  wire       sel_alt,
    output wire       wake_req,
    output wire       above,
    output wire [1:0] channel,
    output wire       channel_valid,
    output wire       parity_err,
    output wire       data_out
);

    // ---- wake-up request decode ----------------------------------------

    wire [3:0] armed = flag & enable;

    assign wake_req = global_en & ((|armed) | above);

    // ---- threshold compare ---------------------------------------------

    assign above = level > threshold;

    // ---- priority select, channel 3 first -----------------------------

    assign channel_valid = |armed;
    assign channel       = armed[3] ? 2'd3 :
                           armed[2] ? 2'd2 :
                           armed[1] ? 2'd1 : 2'd0;

    // ---- parity check of the sample ------------------------------------

    assign parity_err = ^{sample, parity_in};

    // ---- sample bit of the selected channel ----------------------------

    wire picked = sample[channel];

    assign data_out = sel_alt ? ~picked : picked & global_en;

endmodule
