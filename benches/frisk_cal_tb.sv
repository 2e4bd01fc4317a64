// ------------------------------------------------------------------------------
// frisk_cal_tb.sv    calibration search around the ring model
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

`include "frisk_ring_params.svh"

// ------------------------------------------------------------------------------
// One ring model and one calibration block
// ------------------------------------------------------------------------------

module frisk_cal_case #(
    parameter int  CORNER = 0,    // 0 tt, 1 ss_cold, 2 ff_hot
    parameter real DUTY   = 0.5,
    parameter real JUMP   = 0.0
) (
    input logic ref_clk
);

    // the specification's window, in clk cycles
    localparam real REF_MHZ  = 20.0;
    localparam real CLK_NS   = 50.0;
    localparam int  FAST_MAX = 40;
    localparam int  SLOW_MIN = 200;
    localparam int  TIMEOUT  = 256;
    localparam int  LATENCY  = 2;      // mixer flip-flop and edge register
    localparam int  BOOST_CYCLES = 3;
    localparam real BEAT_MIN_KHZ = 1.0e6 / (CLK_NS * SLOW_MIN);
    localparam real BEAT_MAX_KHZ = 1.0e6 / (CLK_NS * FAST_MAX);

    localparam int  CODE_FIRST    = 63;
    localparam int  CODE_POWER_UP = 32;
    localparam int  SEARCH_LIMIT  = 40000;
    localparam real LEAD_NS       = 17.3;    // ring edge to clock edge, any value

    localparam int  FAST = 0, INSIDE = 1, SLOW = 2, EDGE_FAST = 3, EDGE_SLOW = 4;
    localparam real STOPPED = 1.0e12;

    logic       reset = 1'b1;
    logic       en    = 1'b0;
    real        sense_kohm = 2.5;
    real        vdd;
    real        temp_c;
    logic       ring_clk;
    logic       beat;
    logic [5:0] trim;
    logic       boost;
    logic       lock;
    logic       no_lock;

    // A given jump replaces the fitted code step, gained within a cycle.
    if (JUMP > 0.0) begin : model
        frisk_ring_model #(`FRISK_RING_TT, .DUTY(DUTY), .STEP_JUMP(JUMP), .STEP_JUMP_RELEASED(0.0), .STEP_JUMP_OUT(0.0),
                           .STEP_SETTLE_NS(40.0)) ring (
            .en, .trim, .boost, .sense_kohm, .vdd, .temp_c, .ref_clk, .ring_clk, .beat);
    end else if (CORNER == 1) begin : model
        frisk_ring_model #(`FRISK_RING_SS_COLD, `FRISK_RING_SS_COLD_STEP, .DUTY(DUTY)) ring (
            .en, .trim, .boost, .sense_kohm, .vdd, .temp_c, .ref_clk, .ring_clk, .beat);
    end else if (CORNER == 2) begin : model
        frisk_ring_model #(`FRISK_RING_FF_HOT, `FRISK_RING_FF_HOT_STEP, .DUTY(DUTY)) ring (
            .en, .trim, .boost, .sense_kohm, .vdd, .temp_c, .ref_clk, .ring_clk, .beat);
    end else begin : model
        frisk_ring_model #(`FRISK_RING_TT, `FRISK_RING_TT_STEP, .DUTY(DUTY)) ring (
            .en, .trim, .boost, .sense_kohm, .vdd, .temp_c, .ref_clk, .ring_clk, .beat);
    end

    frisk_cal cal (.clk(ref_clk), .reset, .beat, .trim, .boost, .lock, .no_lock);

    // ------------------------------------------------------------------------------
    // Expected behaviour from the model's equations
    // ------------------------------------------------------------------------------

    // at the fit conditions, where every case runs the model
    function automatic real ring_period_ns(input int code, input real kohm);
        ring_period_ns = model.ring.period_ns(code[5:0], kohm, model.ring.VDD_FIT,
                                              model.ring.TEMP_FIT);
    endfunction

    function automatic logic running(input real kohm);
        running = kohm >= model.ring.SENSE_MIN_KOHM && kohm <= model.ring.SENSE_MAX_KOHM;
    endfunction

    // beat frequency, the ring folded about the nearest multiple of the reference
    function automatic real beat_mhz(input int code, input real kohm);
        real ring_mhz;
        ring_mhz = 1.0e3 / ring_period_ns(code, kohm);
        beat_mhz = ring_mhz - REF_MHZ * $floor(ring_mhz / REF_MHZ + 0.5);
        if (beat_mhz < 0.0)
            beat_mhz = -beat_mhz;
    endfunction

    // Beat period in clk cycles, snapped to a whole count within 1e-6 so
    // that a frequency set on an edge of the window reads exactly there.
    function automatic real beat_counts(input int code, input real kohm);
        real counts;
        if (!running(kohm) || beat_mhz(code, kohm) < 1.0e-9)
            return STOPPED;
        counts = REF_MHZ / beat_mhz(code, kohm);
        if (counts - $floor(counts + 0.5) < 1.0e-6 && $floor(counts + 0.5) - counts < 1.0e-6)
            counts = $floor(counts + 0.5);
        return counts;
    endfunction

    // A period of T cycles reads floor(T) and ceil(T). Two successive reads
    // of 41 need T above 40.5, and two of 199 need T below 199.5, so only
    // those bands can end either way.
    function automatic int verdict(input real counts);
        if (counts <= FAST_MAX + 0.5)
            return FAST;
        if (counts < FAST_MAX + 1)
            return EDGE_FAST;
        if (counts <= SLOW_MIN - 1)
            return INSIDE;
        if (counts < SLOW_MIN - 0.5)
            return EDGE_SLOW;
        return SLOW;
    endfunction

    // the search rules, on the verdict of each code
    task automatic predict(input real kohm, input int stop_code, input bit edge_inside,
                           output bit locks, output int code, output int lowest);
        int  found;
        bit  retry;
        bit  done;
        code  = CODE_FIRST;
        retry = 1'b0;
        done  = 1'b0;
        locks = 1'b0;
        while (!done) begin
            found = code <= stop_code ? SLOW : verdict(beat_counts(code, kohm));
            if (found == EDGE_FAST)
                found = edge_inside ? INSIDE : FAST;
            if (found == EDGE_SLOW)
                found = edge_inside ? INSIDE : SLOW;
            if (found == FAST && code > 0) begin
                code  = code - 1;
                retry = 1'b0;
            end else if (found == SLOW && code > 0 && !retry) begin
                code  = code - 1;
                retry = 1'b1;
            end else begin
                locks = found == INSIDE && !retry && code != CODE_FIRST;
                done  = 1'b1;
            end
        end
        lowest = code;
    endtask

    // sense_kohm that places a code at a ring frequency, by bisection,
    // or -1 if none does
    function automatic real kohm_for(input int code, input real ring_mhz);
        real low, high, middle;
        low  = model.ring.SENSE_MIN_KOHM;
        high = model.ring.SENSE_MAX_KOHM;
        repeat (200) begin
            middle = 0.5 * (low + high);
            if (1.0e3 / ring_period_ns(code, middle) > ring_mhz)
                low = middle;
            else
                high = middle;
        end
        middle = 0.5 * (low + high);
        if ($abs(1.0e3 / ring_period_ns(code, middle) / ring_mhz - 1.0) > 1.0e-12)
            return -1.0;
        return middle;
    endfunction

    // ------------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------------

    bit    watching = 1'b0;
    int    cycles;
    int    last_trim;
    int    lowest;
    int    bad_steps;
    int    unknown;
    int    cases = 0;
    int    misses;
    string name;
    real   ring_rise_last;
    real   ring_rise_before;

    always @(posedge ring_clk) begin
        ring_rise_before = ring_rise_last;
        ring_rise_last   = $realtime;
    end

    // registered outputs, read half a cycle after each edge
    always @(negedge ref_clk) begin
        if (watching) begin
            cycles = cycles + 1;
            if (^{trim, boost, lock, no_lock} === 1'bx)
                unknown = unknown + 1;
            else if (trim != last_trim) begin
                if (!(no_lock && trim == CODE_POWER_UP) && trim != last_trim - 1)
                    bad_steps = bad_steps + 1;
                if (!no_lock && trim < lowest)
                    lowest = trim;
                last_trim = trim;
            end
        end
    end

    // Boost is expected high at every edge with reset held and for
    // BOOST_CYCLES edges from the release or a code change. Reset moves
    // between edges, so it is taken at the edge and boost is read with the
    // other outputs.
    bit         boost_watch   = 1'b0;
    bit         reset_at_edge = 1'b1;
    bit         held          = 1'b1;
    logic [5:0] trim_before;
    int         since_change  = 0;
    bit         boost_expected;
    int         boost_wrong;
    int         boost_counted;
    string      boost_first;

    always @(negedge ref_clk) begin
        if (reset_at_edge) begin
            held = 1'b1;
        end else if (held || trim !== trim_before) begin
            held         = 1'b0;
            since_change = 0;
        end else begin
            since_change = since_change + 1;
        end
        trim_before    = trim;
        boost_expected = held || since_change < BOOST_CYCLES;
        if (boost_watch && boost !== boost_expected) begin
            if (boost_wrong == 0)
                boost_first = $sformatf("boost %b, expected %b, at %.2f us with trim %0d",
                                        boost, boost_expected, $realtime / 1.0e3, trim);
            boost_wrong = boost_wrong + 1;
        end
    end

    // boost low through every counted period and at every judged edge
    always @(posedge ref_clk) begin
        reset_at_edge = reset;
        if (boost_watch && !reset && !lock && !no_lock && (cal.counting || cal.judge)
                && boost !== 1'b0)
            boost_counted = boost_counted + 1;
    end

    task automatic miss(input string text);
        $display("miss %s: %s", name, text);
        misses = misses + 1;
    endtask

    // ------------------------------------------------------------------------------
    // Case steps
    // ------------------------------------------------------------------------------

    // The ring starts about ten cycles before reset is released, with a
    // rising edge lead_ns before the clock edge that samples it at
    // first_sample. Reset is released a cycle and a half before that edge,
    // so the first beat edge that the logic can see is the one sampled a
    // cycle before first_sample. A negative kohm is a frequency that
    // kohm_for could not place.
    task automatic start(input string case_name, input real kohm, input real lead_ns,
                         input bit enable);
        real period_ns;
        real periods;
        real first_sample;
        name     = case_name;
        misses   = 0;
        watching = 1'b0;
        reset    = 1'b1;
        en       = 1'b0;
        vdd      = model.ring.VDD_FIT;
        temp_c   = model.ring.TEMP_FIT;
        repeat (6) @(posedge ref_clk);
        boost_wrong   = 0;
        boost_counted = 0;
        boost_watch   = 1'b1;
        if (kohm < 0.0)
            miss("no sense_kohm places the ring at the case's frequency");
        sense_kohm = kohm;

        period_ns    = running(kohm) ? ring_period_ns(CODE_FIRST, kohm) : CLK_NS;
        periods      = $ceil(10.0 * CLK_NS / period_ns);
        first_sample = $realtime + CLK_NS * $ceil((model.ring.START_NS + lead_ns
                                                   + periods * period_ns) / CLK_NS + 2.0);
        #(first_sample - lead_ns - periods * period_ns - model.ring.START_NS - $realtime);
        en = enable;
        #(first_sample - 1.5 * CLK_NS - $realtime);
        rearm();
        reset = 1'b0;
    endtask

    task automatic rearm();
        cycles    = 0;
        last_trim = CODE_FIRST;
        lowest    = CODE_FIRST;
        bad_steps = 0;
        unknown   = 0;
        watching  = 1'b1;
    endtask

    // Waits for lock or no_lock. The ring stops when the search reaches
    // stop_code, and reset is pulsed for two cycles when it reaches
    // reset_code. Returns the cycles from the start or the stop.
    task automatic wait_result(input int stop_code, input int reset_code, output int taken);
        int stopped_at;
        bit was_reset;
        stopped_at = -1;
        was_reset  = 1'b0;
        while (!(lock === 1'b1 || no_lock === 1'b1) && cycles < SEARCH_LIMIT) begin
            @(negedge ref_clk);
            if (stopped_at < 0 && trim === stop_code[5:0] && stop_code >= 0) begin
                sense_kohm = 10.0 * model.ring.SENSE_MAX_KOHM;
                stopped_at = cycles;
            end
            if (!was_reset && trim === reset_code[5:0] && reset_code >= 0) begin
                was_reset = 1'b1;
                reset = 1'b1;
                @(negedge ref_clk);
                if (trim !== CODE_FIRST || lock !== 1'b0 || no_lock !== 1'b0)
                    miss($sformatf("one edge into reset, trim %0d lock %b no_lock %b",
                                   trim, lock, no_lock));
                @(negedge ref_clk);
                rearm();
                reset = 1'b0;
            end
        end
        if (reset_code >= 0 && !was_reset)
            miss($sformatf("the search never reached code %0d for its reset", reset_code));
        if (stop_code >= 0 && stopped_at < 0)
            miss($sformatf("the search never reached code %0d for its stop", stop_code));
        taken = cycles - (stopped_at < 0 ? 0 : stopped_at);
    endtask

    // outputs held for a while after the result
    task automatic check_held(input int hold_cycles);
        logic [5:0] held_trim;
        logic       held_lock;
        logic       held_no_lock;
        bit         moved;
        held_trim    = trim;
        held_lock    = lock;
        held_no_lock = no_lock;
        moved        = 1'b0;
        repeat (hold_cycles) begin
            @(negedge ref_clk);
            if (!moved && (trim !== held_trim || lock !== held_lock || no_lock !== held_no_lock)) begin
                miss($sformatf("outputs moved after the result, trim %0d lock %b no_lock %b",
                               trim, lock, no_lock));
                moved = 1'b1;
            end
        end
    endtask

    // The beat reads the same with the ring on either side of the
    // reference, so the side of a lock is taken from the model's ring_clk.
    task automatic check_above_reference();
        real period_ns;
        real ring_mhz;
        period_ns = ring_rise_last - ring_rise_before;
        if (period_ns <= 0.0) begin
            miss($sformatf("no ring period at lock code %0d", trim));
        end else begin
            ring_mhz = 1.0e3 / period_ns;
            $display("ring %s: %.4f MHz at lock code %0d", name, ring_mhz, trim);
            if (ring_mhz <= REF_MHZ)
                miss($sformatf("ring %.4f MHz at lock code %0d, not above the reference",
                               ring_mhz, trim));
        end
    endtask

    // beat over four periods at the locked code, in whole cycles
    task automatic measure_locked(input real kohm);
        int  rises;
        int  first_rise;
        int  span;
        bit  beat_before;
        rises       = 0;
        first_rise  = 0;
        span        = 0;
        beat_before = beat;
        while (rises < 5 && span < 5 * (TIMEOUT + 1)) begin
            @(negedge ref_clk);
            span = span + 1;
            if (beat && !beat_before) begin
                if (rises == 0)
                    first_rise = span;
                rises = rises + 1;
            end
            beat_before = beat;
        end
        if (rises < 5)
            miss("the beat stopped after lock");
        else
            check_beat(kohm, 4.0e6 / (CLK_NS * (span - first_rise)));
    endtask

    // beat in the window and near the equations' own, and the ring period
    task automatic check_beat(input real kohm, input real beat_khz);
        real expected_khz;
        real period_ns;
        expected_khz = 1.0e3 * beat_mhz(trim, kohm);
        $display("beat %s: %.1f kHz at code %0d, %.1f kHz expected", name, beat_khz, trim,
                 expected_khz);
        if (beat_khz < BEAT_MIN_KHZ || beat_khz > BEAT_MAX_KHZ)
            miss($sformatf("beat %.1f kHz outside the window", beat_khz));
        if (beat_khz < 0.98 * expected_khz || beat_khz > 1.02 * expected_khz)
            miss($sformatf("beat %.1f kHz against %.1f kHz from the equations", beat_khz,
                           expected_khz));
        period_ns = ring_rise_last - ring_rise_before;
        if (period_ns < ring_period_ns(trim, kohm) * (1.0 - 1.0e-6)
                || period_ns > ring_period_ns(trim, kohm) * (1.0 + 1.0e-6))
            miss($sformatf("ring period %.6f ns against %.6f ns from the equations", period_ns,
                           ring_period_ns(trim, kohm)));
    endtask

    // Result against the prediction for kohm, and the case line. A due
    // time, where given, is the one that the timeouts set, and the result
    // must come within the latency of it.
    task automatic judge(input real kohm, input int stop_code, input int taken,
                         input int due, input int refused_code);
        bit    locks [2];
        int    code [2];
        int    tried [2];
        bit    matched;
        string expected [2];
        string found;
        string result;
        predict(kohm, stop_code, 1'b0, locks[0], code[0], tried[0]);
        predict(kohm, stop_code, 1'b1, locks[1], code[1], tried[1]);

        if (lock === 1'b1)
            result = "lock";
        else if (no_lock === 1'b1)
            result = "no_lock";
        else
            result = "none";
        if (result == "none")
            miss($sformatf("no result in %0d cycles", SEARCH_LIMIT));
        if (lock === 1'b1 && no_lock === 1'b1)
            miss("lock and no_lock together");

        // Icarus pads or drops strings chosen by ?:, so they are chosen by if
        for (int i = 0; i < 2; i++)
            if (locks[i])
                expected[i] = $sformatf("lock at %0d, lowest code %0d", code[i], tried[i]);
            else
                expected[i] = $sformatf("no_lock, lowest code %0d", tried[i]);
        if (expected[1] != expected[0])
            expected[0] = {expected[0], " or ", expected[1]};
        if (lock === 1'b1)
            found = $sformatf("lock at %0d, lowest code %0d", trim, lowest);
        else
            found = $sformatf("%s, lowest code %0d", result, lowest);

        matched = 1'b0;
        for (int i = 0; i < 2; i++)
            if (lock === locks[i] && no_lock === !locks[i] && lowest == tried[i]
                    && (!locks[i] || trim == code[i]))
                matched = 1'b1;
        if (!matched)
            miss($sformatf("%s; expected %s", found, expected[0]));
        if (no_lock === 1'b1 && trim !== CODE_POWER_UP)
            miss($sformatf("trim %0d after no_lock", trim));
        if (refused_code >= 0 && lock === 1'b1 && trim == refused_code)
            miss($sformatf("accepted code %0d", refused_code));
        if (due > 0 && (taken < due - LATENCY || taken > due + LATENCY))
            miss($sformatf("result %0d cycles after the start or stop, due at %0d", taken, due));
        if (bad_steps > 0)
            miss($sformatf("%0d code changes that were not one step down", bad_steps));

        if (lock === 1'b1) begin
            check_above_reference();
            measure_locked(kohm);
        end
        if (result != "none")
            check_held(lock === 1'b1 ? 64 : 2 * TIMEOUT);
        if (unknown > 0)
            miss($sformatf("outputs unknown at %0d edges", unknown));
        if (boost_wrong > 0)
            miss($sformatf("boost wrong at %0d edges, the first %s", boost_wrong, boost_first));
        if (boost_counted > 0)
            miss($sformatf("boost high at %0d counted or judged edges", boost_counted));

        // idle until the next case, so that only one ring runs
        boost_watch = 1'b0;
        watching    = 1'b0;
        en          = 1'b0;
        reset       = 1'b1;
        cases       = cases + 1;
        $display("case %s %s %0d %0d %s", name, result, trim, taken, misses ? "fail" : "pass");
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    // a search from reset, with the ring running or stopped
    task automatic search(input string case_name, input real kohm, input real lead_ns = LEAD_NS,
                          input int due = 0, input int refused_code = -1,
                          input bit enable = 1'b1);
        int taken;
        start(case_name, kohm, lead_ns, enable);
        wait_result(-1, -1, taken);
        judge(enable ? kohm : STOPPED, -1, taken, due, refused_code);
    endtask

    // the ring stops when the search reaches stop_code
    task automatic stop(input string case_name, input real kohm, input int stop_code);
        int taken;
        start(case_name, kohm, LEAD_NS, 1'b1);
        wait_result(stop_code, -1, taken);
        judge(kohm, stop_code, taken, (stop_code > 0 ? 2 : 1) * TIMEOUT, -1);
    endtask

    // reset pulsed when the search reaches reset_code
    task automatic reset_during(input string case_name, input real kohm, input int reset_code);
        int taken;
        start(case_name, kohm, LEAD_NS, 1'b1);
        wait_result(-1, reset_code, taken);
        judge(kohm, -1, taken, 0, -1);
    endtask

    // Reset is held again and released two cycles before share of a beat
    // period has passed from a beat edge. A count taken from the release
    // would read a short period, and so would one taken from a beat that is
    // high at the release (share 0.5).
    task automatic release_after_edge(input string case_name, input real kohm, input real share);
        int taken;
        int waited;
        bit beat_before;
        start(case_name, kohm, LEAD_NS, 1'b1);
        watching    = 1'b0;
        reset       = 1'b1;
        waited      = 0;
        beat_before = 1'b1;
        while (!(beat && !beat_before) && waited < 2 * TIMEOUT) begin
            beat_before = beat;
            @(negedge ref_clk);
            waited = waited + 1;
        end
        if (waited == 2 * TIMEOUT)
            miss("no beat edge to release reset against");
        repeat ($rtoi(share * beat_counts(CODE_FIRST, kohm)) - 2) @(negedge ref_clk);
        if (share < 1.0 && beat !== 1'b1)
            miss("the beat is low at the release of reset");
        rearm();
        reset = 1'b0;
        wait_result(-1, -1, taken);
        judge(kohm, -1, taken, 0, -1);
    endtask

    // A result held while the sensor moves to later_kohm, then a reset
    // searches again from code 63.
    task automatic reset_after(input string case_name, input real kohm, input real later_kohm);
        int         taken;
        bit         locks;
        int         code;
        int         tried;
        start(case_name, kohm, LEAD_NS, 1'b1);
        wait_result(-1, -1, taken);
        predict(kohm, -1, 1'b0, locks, code, tried);
        if (lock !== locks || no_lock !== !locks)
            miss($sformatf("first result lock %b no_lock %b, expected lock %b", lock, no_lock,
                           locks));
        sense_kohm = later_kohm;
        check_held(4 * TIMEOUT);

        reset = 1'b1;
        repeat (2) @(negedge ref_clk);
        rearm();
        reset = 1'b0;
        wait_result(-1, -1, taken);
        judge(later_kohm, -1, taken, 0, -1);
    endtask

endmodule

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

module frisk_cal_tb;

    localparam real CLK_NS = 50.0;

    logic ref_clk = 1'b0;
    always #(CLK_NS / 2.0) ref_clk = ~ref_clk;

    frisk_cal_case #(.CORNER(0))               tt (ref_clk);
    frisk_cal_case #(.CORNER(1))               ss_cold (ref_clk);
    frisk_cal_case #(.CORNER(2))               ff_hot (ref_clk);
    frisk_cal_case #(.CORNER(2), .DUTY(0.498)) ff_hot_duty498 (ref_clk);
    frisk_cal_case #(.CORNER(2), .DUTY(0.507)) ff_hot_duty507 (ref_clk);
    frisk_cal_case #(.CORNER(2), .DUTY(0.450)) ff_hot_duty450 (ref_clk);
    frisk_cal_case #(.CORNER(2), .DUTY(0.550)) ff_hot_duty550 (ref_clk);
    frisk_cal_case #(.CORNER(0), .JUMP(0.3)) tt_jump30 (ref_clk);
    frisk_cal_case #(.CORNER(0), .JUMP(0.7)) tt_jump70 (ref_clk);

    real kohm;
    real period_ns;
    int  cases;

    task automatic sweep(input int ohm);
        tt.search($sformatf("tt_r%0d", ohm), ohm / 1000.0);
        ss_cold.search($sformatf("ss_cold_r%0d", ohm), ohm / 1000.0);
        ff_hot.search($sformatf("ff_hot_r%0d", ohm), ohm / 1000.0);
    endtask

    task automatic duty_sweep(input int ohm);
        ff_hot_duty498.search($sformatf("r2_1_ff_hot_r%0d_duty498", ohm), ohm / 1000.0);
        ff_hot_duty507.search($sformatf("r2_1_ff_hot_r%0d_duty507", ohm), ohm / 1000.0);
        ff_hot_duty450.search($sformatf("r2_1_ff_hot_r%0d_duty450", ohm), ohm / 1000.0);
        ff_hot_duty550.search($sformatf("r2_1_ff_hot_r%0d_duty550", ohm), ohm / 1000.0);
    endtask

    // At 30 MHz plus f_hold a sample at the ring's rising edge and the one
    // after it read alike for (DUTY - 0.5) x 20 MHz / f_hold cycles. A lead
    // of f_hold / 20 MHz of the period makes the beat edge just before
    // first_sample the start of such a hold. At exactly 30 MHz a sample
    // inside the duty error's part of the period reads the same level for
    // ever.
    initial begin
        sweep(2250);
        sweep(2300);
        sweep(2400);
        sweep(2500);
        sweep(2600);
        sweep(2700);
        sweep(2750);

        // design review, DR8
        tt.search("dr8_open", 10.0 * tt.model.ring.SENSE_MAX_KOHM, tt.LEAD_NS, 2 * tt.TIMEOUT);
        tt.search("dr8_disabled", 2.5, tt.LEAD_NS, 2 * tt.TIMEOUT, -1, 1'b0);
        tt.search("dr8_20m05", tt.kohm_for(63, 20.05));
        tt.search("dr8_19m70", tt.kohm_for(63, 19.70));
        tt_jump30.search("dr8_21m_jump30", tt_jump30.kohm_for(63, 21.0));
        tt_jump70.search("dr8_21m_jump70", tt_jump70.kohm_for(63, 21.0));

        // design review, R2-1
        duty_sweep(2250);
        duty_sweep(2300);
        kohm      = ff_hot_duty507.kohm_for(63, 30.0014);
        period_ns = ff_hot_duty507.ring_period_ns(63, kohm);
        ff_hot_duty507.search("r2_1_code63_30m_hold100_duty507", kohm, 0.0014 / 20.0 * period_ns);
        kohm      = ff_hot_duty550.kohm_for(63, 30.003);
        period_ns = ff_hot_duty550.ring_period_ns(63, kohm);
        ff_hot_duty550.search("r2_1_code63_30m_hold330_duty550", kohm, 0.003 / 20.0 * period_ns);
        kohm      = ff_hot_duty498.kohm_for(63, 30.0);
        period_ns = ff_hot_duty498.ring_period_ns(63, kohm);
        ff_hot_duty498.search("r2_1_code63_30m_stuck_duty498", kohm, 0.499 * period_ns);

        // Window edges. 40 counts is faster than the window and 41 inside.
        // A code 1 % below a fast one can't be slow, so the slow edge is
        // placed at code 63, where 199 counts ends in no-lock at that code
        // and 200 counts steps to code 62 first.
        tt.search("edge_40_counts", tt.kohm_for(40, 20.5), tt.LEAD_NS, 0, 40);
        tt.search("edge_41_counts", tt.kohm_for(40, 20.0 + 20.0 / 41.0));
        tt.search("edge_199_counts", tt.kohm_for(63, 20.0 + 20.0 / 199.0));
        tt.search("edge_200_counts", tt.kohm_for(63, 20.1), tt.LEAD_NS, 0, 63);

        // code 0 passed, and stops
        tt.search("code0_fast", tt.kohm_for(0, 20.7));
        tt.stop("stop_code0", tt.kohm_for(0, 20.7), 0);
        tt.stop("stop_code50", 2.5, 50);

        // resets
        tt.reset_during("reset_mid_search", 2.5, 50);
        tt.release_after_edge("reset_before_edge", tt.kohm_for(63, 19.70), 1.0);
        tt.release_after_edge("reset_beat_high", tt.kohm_for(63, 19.70), 0.5);
        tt.reset_after("reset_after_lock", 2.5, 2.25);
        tt.reset_after("reset_after_no_lock", tt.kohm_for(63, 19.70), 2.5);

        cases = tt.cases + ss_cold.cases + ff_hot.cases + ff_hot_duty498.cases
              + ff_hot_duty507.cases + ff_hot_duty450.cases + ff_hot_duty550.cases
              + tt_jump30.cases + tt_jump70.cases;
        $display("end of cases: %0d", cases);
        $finish;
    end

    initial begin
        #150ms;
        $display("watchdog: the cases took over 150 ms of simulated time");
        $finish;
    end

endmodule
