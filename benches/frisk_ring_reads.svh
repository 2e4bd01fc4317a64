// ------------------------------------------------------------------------------
// frisk_ring_reads.svh    ring and beat reads of the model's testbenches
// ------------------------------------------------------------------------------

// Included inside a testbench module that declares ring_clk, beat, CYCLES
// and BEAT_PERIODS.

// ring frequency over CYCLES rising edges
task automatic ring_frequency(output real hz);
    realtime start;
    @(posedge ring_clk);
    start = $realtime;
    repeat (CYCLES) @(posedge ring_clk);
    hz = CYCLES / (($realtime - start) * 1e-9);
endtask

// beat frequency over BEAT_PERIODS, 0 when the beat stops
task automatic beat_frequency(output real hz);
    realtime start;
    int edges;
    hz = 0.0;
    edges = 0;
    fork
        begin
            @(posedge beat);
            start = $realtime;
            repeat (BEAT_PERIODS) begin
                @(posedge beat);
                edges++;
            end
        end
        #(BEAT_PERIODS * 20_000.0 + 20_000.0);
    join_any
    disable fork;
    if (edges == BEAT_PERIODS) begin
        hz = BEAT_PERIODS / (($realtime - start) * 1e-9);
    end
endtask
