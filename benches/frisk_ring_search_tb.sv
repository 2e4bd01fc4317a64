// ------------------------------------------------------------------------------
// frisk_ring_search_tb.sv    one calibration on the model, dumped
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs
`include "params.svh"

// Reference, enable and reset follow the co-simulation deck: ref_clk crosses
// mid-supply first at 10.5 ns, en rises at 0.1 us and reset falls at
// 1.0475 us, in the low half of ref_clk.
module frisk_ring_search_tb;

    localparam real RISE_NS      = 10.5;
    localparam real ENABLE_NS    = 100.0;
    localparam real RELEASE_NS   = 1047.5;
    localparam int  BEAT_PERIODS = 8;        // beat periods a beat read
    localparam int  CYCLES       = 40;       // ring cycles a frequency read
    localparam int  SEARCH_LIMIT = 40000;    // ref_clk cycles, about 2 ms

    logic       ref_clk = 1'b0;
    logic       en      = 1'b0;
    logic       reset   = 1'b1;
    real        sense_kohm = `KOHM;
    real        vdd        = `VDD;
    real        temp_c     = `TEMP;

    logic [5:0] trim;
    logic       boost, lock, no_lock, ring_clk, beat;

    initial begin
        #(RISE_NS);
        forever begin
            ref_clk = 1'b1;
            #25;
            ref_clk = 1'b0;
            #25;
        end
    end

    frisk_ring_model #(`FRISK_RING_FIT) ring (
        .en         (en),
        .trim       (trim),
        .boost      (boost),
        .sense_kohm (sense_kohm),
        .vdd        (vdd),
        .temp_c     (temp_c),
        .ref_clk    (ref_clk),
        .ring_clk   (ring_clk),
        .beat       (beat)
    );

    frisk_cal cal (
        .clk     (ref_clk),
        .reset   (reset),
        .beat    (beat),
        .trim    (trim),
        .boost   (boost),
        .lock    (lock),
        .no_lock (no_lock)
    );

    `include "frisk_ring_reads.svh"

    int  count;
    real hz, ring_hz;

    initial begin
        $dumpfile("search.vcd");
        $dumpvars(1, ref_clk, reset, beat, trim, boost, lock, no_lock);

        #(ENABLE_NS) en = 1'b1;
        #(RELEASE_NS - ENABLE_NS) reset = 1'b0;

        count = 0;
        while (!lock && !no_lock && count < SEARCH_LIMIT) begin
            @(posedge ref_clk);
            count++;
        end
        hz = 0.0;
        ring_hz = 0.0;
        if (lock) begin
            fork
                beat_frequency(hz);
                ring_frequency(ring_hz);
            join
        end
        $display("search %.4f code %0d lock %0d no_lock %0d cycles %0d beat_hz %.6e ring_hz %.9e",
                 sense_kohm, trim, lock, no_lock, count, hz, ring_hz);
        $finish;
    end

endmodule
