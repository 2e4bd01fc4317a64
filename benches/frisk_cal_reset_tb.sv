// ------------------------------------------------------------------------------
// frisk_cal_reset_tb.sv    calibration outputs known from reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module frisk_cal_reset_tb;

    localparam real CLK_NS        = 50.0;
    localparam int  RESET_CYCLES  = 2;
    localparam int  TOGGLE_CYCLES = 200;
    localparam int  SLOW_CYCLES   = 400;

    logic       clk   = 1'b0;
    logic       reset = 1'b1;
    logic       beat  = 1'bx;
    logic [5:0] trim;
    logic       boost;
    logic       lock;
    logic       no_lock;

    frisk_cal cal (.clk, .reset, .beat, .trim, .boost, .lock, .no_lock);

    always #(CLK_NS / 2.0) clk = ~clk;

    // every output bit read half a cycle after each edge, from the first
    // edge with reset asserted
    int unknown = 0;
    always @(negedge clk) begin
        foreach (trim[i])
            if (trim[i] !== 1'b0 && trim[i] !== 1'b1)
                unknown = unknown + 1;
        if (boost !== 1'b0 && boost !== 1'b1)
            unknown = unknown + 1;
        if (lock !== 1'b0 && lock !== 1'b1)
            unknown = unknown + 1;
        if (no_lock !== 1'b0 && no_lock !== 1'b1)
            unknown = unknown + 1;
    end

    // Beat is unknown through reset, then random every cycle (periods far
    // faster than the window), then random with a toggle one cycle in 64
    // (periods across the window and timeouts).
    int seed = 1;
    initial begin
        repeat (RESET_CYCLES) @(negedge clk);
        reset = 1'b0;
        repeat (TOGGLE_CYCLES) begin
            beat = $urandom(seed) % 2;
            @(negedge clk);
        end
        repeat (SLOW_CYCLES) begin
            if ($urandom(seed) % 64 == 0)
                beat = ~beat;
            @(negedge clk);
        end
        $display("unknown_outputs = %0d", unknown);
        $display("end of reset test");
        $finish;
    end

endmodule
