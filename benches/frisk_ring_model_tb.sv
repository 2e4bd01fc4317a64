// ------------------------------------------------------------------------------
// frisk_ring_model_tb.sv    model replaying ring runs, and calibrated
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs
`include "params.svh"

module frisk_ring_model_tb;

    localparam int  CYCLES       = 40;       // ring cycles a frequency read
    localparam int  BEAT_PERIODS = 8;        // beat periods a beat read
    localparam int  SEARCH_LIMIT = 40000;    // ref_clk cycles, about 2 ms
    localparam real BOOST_NS     = 150.0;    // as frisk_cal gives it

    logic       ref_clk = 1'b0;
    logic       reset   = 1'b1;
    logic       calibrating = 1'b0;
    logic [5:0] point_trim  = 6'd32;
    logic       point_boost = 1'b1;
    real        sense_kohm  = 2.5;
    real        vdd         = `VDD;
    real        temp_c      = `TEMP;

    logic [5:0] cal_trim, trim;
    logic       cal_boost, boost;
    logic       lock, no_lock, ring_clk, beat;

    assign trim  = calibrating ? cal_trim : point_trim;
    assign boost = calibrating ? cal_boost : point_boost;

    always #25 ref_clk = ~ref_clk;

    frisk_ring_model #(`FRISK_RING_FIT) ring (
        .en         (1'b1),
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
        .trim    (cal_trim),
        .boost   (cal_boost),
        .lock    (lock),
        .no_lock (no_lock)
    );

    // a code, with boost as the logic gives it
    task automatic set_code(input logic [5:0] code);
        point_boost = 1'b1;
        point_trim  = code;
        fork
            #(BOOST_NS) point_boost = 1'b0;
        join_none
    endtask

    // Replays a transistor run's schedule, lines of "time_ns code kohm vdd",
    // and writes the time of every rising ring edge in ns.
    string schedule_path, edges_path;
    int    edges_file;
    bit    replaying = 1'b0;

    always @(posedge ring_clk) begin
        if (replaying)
            $fdisplay(edges_file, "%.6f", $realtime);
    end

    task automatic replay();
        int  file, code;
        real at_ns, kohm, supply;
        file = $fopen(schedule_path, "r");
        if (file == 0) begin
            $display("Error: %s can't be opened", schedule_path);
            $finish;
        end
        edges_file = $fopen(edges_path, "w");
        replaying  = 1'b1;
        while ($fscanf(file, "%f %d %f %f\n", at_ns, code, kohm, supply) == 4) begin
            if (at_ns > $realtime)
                #(at_ns - $realtime);
            sense_kohm = kohm;
            vdd        = supply;
            if (code[5:0] != point_trim)
                set_code(code[5:0]);
        end
        replaying = 1'b0;
        $fclose(file);
        $fclose(edges_file);
        $display("replayed %s", schedule_path);
    endtask

    // Ring frequency at lines of "code kohm vdd celsius", over CYCLES rising
    // edges once the code change has settled
    string points_path;

    task automatic frequencies();
        int  file, code, index;
        real kohm, supply, celsius, hz;
        file = $fopen(points_path, "r");
        if (file == 0) begin
            $display("Error: %s can't be opened", points_path);
            $finish;
        end
        #1000;
        index = 0;
        while ($fscanf(file, "%d %f %f %f\n", code, kohm, supply, celsius) == 4) begin
            sense_kohm = kohm;
            vdd        = supply;
            temp_c     = celsius;
            set_code(code[5:0]);
            #(ring.STEP_SETTLE_NS + 100.0);
            ring_frequency(hz);
            $display("point %0d %.9e", index, hz);
            index++;
        end
        $fclose(file);
    endtask

    `include "frisk_ring_reads.svh"

    int  file, count;
    real kohm, hz;

    initial begin
        if ($value$plusargs("schedule=%s", schedule_path)) begin
            if (!$value$plusargs("edges=%s", edges_path) || !$value$plusargs("temp=%f", temp_c)) begin
                $display("Error: a replay needs +edges and +temp");
                $finish;
            end
            point_trim = 6'd0;
            replay();
            $finish;
        end

        if ($value$plusargs("points=%s", points_path)) begin
            frequencies();
            $finish;
        end

        // calibration at each sensor value, at the fit conditions unless
        // +cal_vdd and +cal_temp name others
        void'($value$plusargs("cal_vdd=%f", vdd));
        void'($value$plusargs("cal_temp=%f", temp_c));
        #1000;
        file = $fopen("calibrated.txt", "r");
        if (file == 0) begin
            $display("Error: calibrated.txt can't be opened");
            $finish;
        end
        calibrating = 1'b1;
        while ($fscanf(file, "%f\n", kohm) == 1) begin
            sense_kohm = kohm;
            // Reset moves on the falling edge, because a release on the
            // rising edge races the logic's own sample of it.
            reset = 1'b1;
            repeat (2) @(negedge ref_clk);
            reset = 1'b0;
            count = 0;
            while (!lock && !no_lock && count < SEARCH_LIMIT) begin
                @(posedge ref_clk);
                count++;
            end
            hz = 0.0;
            if (lock) begin
                beat_frequency(hz);
            end
            $display("calibrated %.4f vdd %.3f temp %.1f code %0d lock %0d no_lock %0d cycles %0d beat_hz %.6e",
                     kohm, vdd, temp_c, cal_trim, lock, no_lock, count, hz);
        end
        $fclose(file);
        $finish;
    end

endmodule
