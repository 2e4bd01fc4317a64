// ------------------------------------------------------------------------------
// frisk_cal.sv    trim search of the frisk-ring front end
// ------------------------------------------------------------------------------

module frisk_cal (
    input  logic       clk,
    input  logic       reset,
    input  logic       beat,
    output logic [5:0] trim,
    output logic       boost,
    output logic       lock,
    output logic       no_lock
);

    // beat periods in clk cycles
    localparam logic [8:0] FAST_MAX = 9'd40;    // 500 kHz
    localparam logic [8:0] SLOW_MIN = 9'd200;   // 100 kHz
    localparam logic [8:0] TIMEOUT  = 9'd256;
    localparam logic [8:0] HOLD_OFF = 9'd8;     // 400 ns after a code change

    // Boost lasts 150 ns from a code change, so it has fallen 5 cycles
    // before the hold-off ends and no counted period sees it.
    localparam logic [1:0] BOOST_CYCLES = 2'd3;

    localparam logic [5:0] CODE_FIRST    = 6'd63;
    localparam logic [5:0] CODE_POWER_UP = 6'd32;

    // one bit a mixer flip-flop on frisk_ring's clock buffer
    localparam int MIXERS = 1;

    logic [MIXERS-1:0] sampled;    // mixer outputs at the falling edge

    logic       beat_q;
    logic       rise;
    logic [8:0] count;
    logic       counting;      // past the ignored edge
    logic       inside_once;   // one period inside the window at this code
    logic       retry;         // this code follows a slow or missing beat
    logic       judge;
    logic       fast;
    logic       slow;
    logic [1:0] boost_left;    // boosted cycles still to come

    // The mixer flip-flop is clocked through its own buffer in frisk_ring,
    // so beat is sampled on the falling edge, half a period from the edge
    // that launches it, and the interface holds for a clock skew of up to
    // 10 ns either way. The edge detector runs on the rising edge, so a beat
    // edge is seen at the same rising edge as a direct sample would see it.
    always_ff @(negedge clk)
        sampled <= {beat};

    assign rise = sampled[0] & ~beat_q;

    // count holds the cycles since the count started, so at the closing
    // edge it is the beat period

    // A timeout while waiting for the first edge is a missing beat, and it
    // is judged with the slow periods.
    assign judge = counting ? rise || count == TIMEOUT : !rise && count == TIMEOUT;
    assign fast  = counting && count <= FAST_MAX;
    assign slow  = !counting || count >= SLOW_MIN;

    always_ff @(posedge clk) begin
        logic [5:0] code;    // trim after this edge

        // beat_q is reset high, so that a beat already high at the release
        // of reset is not taken for an edge
        if (reset) begin
            beat_q      <= 1'b1;
            count       <= 9'd1;
            counting    <= 1'b0;
            inside_once <= 1'b0;
            retry       <= 1'b0;
            trim        <= CODE_FIRST;
            lock        <= 1'b0;
            no_lock     <= 1'b0;

            // The count is one cycle longer than after a code change, which
            // gives the release its three boosted cycles as well.
            boost       <= 1'b1;
            boost_left  <= BOOST_CYCLES;
        end else begin
            beat_q <= sampled[0];
            code   = trim;

            if (!lock && !no_lock) begin
                count <= count + 9'd1;

                if (judge) begin
                    count       <= 9'd1;
                    counting    <= 1'b0;
                    inside_once <= 1'b0;

                    // faster than the window
                    if (fast) begin
                        if (trim == 6'd0) begin
                            no_lock <= 1'b1;
                            code     = CODE_POWER_UP;
                        end else begin
                            code   = trim - 6'd1;
                            retry <= 1'b0;
                        end

                    // slow or missing
                    end else if (slow) begin
                        if (retry || trim == 6'd0) begin
                            no_lock <= 1'b1;
                            code     = CODE_POWER_UP;
                        end else begin
                            code   = trim - 6'd1;
                            retry <= 1'b1;
                        end

                    // Inside the window. Code 63 inside can't tell a ring above
                    // 20 MHz from one below it, so it ends the search too.
                    end else if (retry || (inside_once && trim == CODE_FIRST)) begin
                        no_lock <= 1'b1;
                        code     = CODE_POWER_UP;
                    end else if (inside_once) begin
                        lock <= 1'b1;
                    end else begin
                        inside_once <= 1'b1;
                        counting    <= 1'b1;
                    end

                // The first edge after a code change or reset starts the count.
                // A phase jump that crosses the beat's low half gives an extra
                // edge within a cycle or two of the change, so edges in the
                // hold-off are ignored as well.
                end else if (rise && !counting && count > HOLD_OFF) begin
                    count    <= 9'd1;
                    counting <= 1'b1;
                end
            end

            // code and boost
            trim <= code;
            if (code != trim) begin
                boost      <= 1'b1;
                boost_left <= BOOST_CYCLES - 2'd1;
            end else if (boost_left != 2'd0) begin
                boost_left <= boost_left - 2'd1;
            end else begin
                boost <= 1'b0;
            end
        end
    end

endmodule
