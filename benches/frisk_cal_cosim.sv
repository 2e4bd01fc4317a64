// ------------------------------------------------------------------------------
// frisk_cal_cosim.sv    frisk_cal on two vectors for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the bits of its input and output lists in order onto each
// vector from the top bit down, so the deck lists clk, reset and beat, then
// trim5 to trim0, boost, lock and no_lock.
module frisk_cal_cosim (
    input  logic [2:0] in,
    output logic [8:0] out
);

    logic       clk, reset, beat;
    logic [5:0] trim;
    logic       boost, lock, no_lock;

    assign {clk, reset, beat} = in;
    assign out = {trim, boost, lock, no_lock};

    frisk_cal cal (
        .clk     (clk),
        .reset   (reset),
        .beat    (beat),
        .trim    (trim),
        .boost   (boost),
        .lock    (lock),
        .no_lock (no_lock)
    );

endmodule
