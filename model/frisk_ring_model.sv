// ------------------------------------------------------------------------------
// frisk_ring_model.sv    real-number model of the frisk-ring front end
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module frisk_ring_model #(
    // defaults: the tt set of frisk_ring_params.svh
    // fit conditions
    parameter real VDD_FIT            = 1.8000,      // V
    parameter real TEMP_FIT           = 27.0,        // C
    parameter real SENSE_MID_KOHM     = 2.5,

    // stage delays at code 63, half a period each
    parameter real SENSE_NS_PER_KOHM  = 2.266526,
    parameter real SENSE_BOW_NS       = -0.0224873,  // at +-10 % of SENSE_MID_KOHM
    parameter real REF_STAGE_NS       = 6.236668,
    parameter real FIXED_NS           = 1.580123,    // set by no capacitance

    // capacitance each trim bit adds when switched in, share of the node's
    parameter real TRIM_WEIGHT_0      = 0.01013138,
    parameter real TRIM_WEIGHT_1      = 0.02017152,
    parameter real TRIM_WEIGHT_2      = 0.04028761,
    parameter real TRIM_WEIGHT_3      = 0.08071667,
    parameter real TRIM_WEIGHT_4      = 0.1615402,
    parameter real TRIM_WEIGHT_5      = 0.3239563,

    // temperature, 1/K: the kit's body coefficients of res_high_po about
    // 30 C on the body's share of each reference resistor (the kit's heads
    // carry none), and linear residuals fitted from a second temperature
    parameter real REF_TC1            = 514e-6,
    parameter real REF_TC2            = 1.22e-6,     // 1/K^2
    parameter real REF_BODY_SHARE     = 0.824,
    parameter real SENSE_TC           = 0.0003622013,
    parameter real REF_TC             = -0.0002941075,
    parameter real FIXED_TC           = 0.0004405021,

    // supply, 1/V, linear residuals fitted from a second supply
    parameter real SENSE_PUSH         = -0.01017473,
    parameter real REF_PUSH           = 0.02430666,
    parameter real FIXED_PUSH         = -0.1432114,

    // code change: cycles the ring gains over the settling time, as the
    // boosted keepers lift every switched-out plate
    parameter real STEP_JUMP          = 0.023316,    // cycles at every change
    parameter real STEP_JUMP_RELEASED = 0.0053713,   // cycles a unit switched out
    parameter real STEP_JUMP_OUT      = 0.00098632,  // cycles a unit out after the change
    parameter real STEP_SETTLE_NS     = 164.6,

    // readout
    parameter real DUTY               = 0.5,         // share of the period that ring_clk is high
    parameter real START_NS           = 500.0,       // enable to first edge
    parameter real SENSE_MIN_KOHM     = 0.1,         // outside these the ring stops
    parameter real SENSE_MAX_KOHM     = 100.0
) (
    input  logic       en,
    input  logic [5:0] trim,
    input  logic       boost,
    input  real        sense_kohm,   // each leg
    input  real        vdd,
    input  real        temp_c,
    input  logic       ref_clk,
    output logic       ring_clk,
    output logic       beat
);

    // share of capacitance added by the switched-in bits (a 0 switches in)
    function automatic real trim_load(input logic [5:0] code);
        trim_load = (code[0] ? 0.0 : TRIM_WEIGHT_0) + (code[1] ? 0.0 : TRIM_WEIGHT_1)
                  + (code[2] ? 0.0 : TRIM_WEIGHT_2) + (code[3] ? 0.0 : TRIM_WEIGHT_3)
                  + (code[4] ? 0.0 : TRIM_WEIGHT_4) + (code[5] ? 0.0 : TRIM_WEIGHT_5);
    endfunction

    // reference resistor against its value at 30 C
    function automatic real ref_resistance(input real celsius);
        ref_resistance = 1.0 + REF_BODY_SHARE
                       * (REF_TC1 * (celsius - 30.0) + REF_TC2 * (celsius - 30.0) ** 2);
    endfunction

    // The bow is fitted between 2.25 and 2.75 kOhm. Beyond that it goes on
    // along its tangent, so the period stays monotonic in the sensor.
    function automatic real bow(input real kohm);
        real x;
        x = (kohm / SENSE_MID_KOHM - 1.0) / 0.1;
        bow = (x > 1.0 || x < -1.0) ? 2.0 * (x < 0.0 ? -x : x) - 1.0 : x * x;
    endfunction

    // period = 2 ((1 + load) (sense delay + 2 reference delays) + fixed delay)
    function automatic real period_ns(input logic [5:0] code, input real kohm,
                                      input real supply, input real celsius);
        real dt, dv, load, sense_ns, ref_ns, fixed_ns;
        dt       = celsius - TEMP_FIT;
        dv       = supply - VDD_FIT;
        load     = trim_load(code);
        sense_ns = (SENSE_NS_PER_KOHM * kohm + SENSE_BOW_NS * bow(kohm))
                 * (1.0 + SENSE_TC * dt + SENSE_PUSH * dv);
        ref_ns   = REF_STAGE_NS * ref_resistance(celsius) / ref_resistance(TEMP_FIT)
                 * (1.0 + REF_TC * dt + REF_PUSH * dv);
        fixed_ns = FIXED_NS * (1.0 + FIXED_TC * dt + FIXED_PUSH * dv);
        period_ns = 2.0 * ((1.0 + load) * (sense_ns + 2.0 * ref_ns) + fixed_ns);
    endfunction

    // units switched out by a change, and units out in a code
    function automatic int units_released(input logic [5:0] old_code, input logic [5:0] new_code);
        units_released = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (!old_code[bit_index] && new_code[bit_index])
                units_released += 1 << bit_index;
    endfunction

    function automatic int units_out(input logic [5:0] code);
        units_out = code;
    endfunction

    function automatic logic running(input logic enable, input real kohm);
        running = enable === 1'b1 && kohm >= SENSE_MIN_KOHM && kohm <= SENSE_MAX_KOHM;
    endfunction

    real settle_until;     // end of the last code change's settling
    real settle_share;     // fraction of the period gained while settling
    logic [5:0] last_trim;

    initial begin
        ring_clk     = 1'b0;
        settle_until = 0.0;
        settle_share = 0.0;
        last_trim    = 6'd63;
    end

    // A code change gains the ring its cycles evenly over STEP_SETTLE_NS.
    // Every change of an input retimes the edge in progress.
    event retime;

    always @(sense_kohm or vdd or temp_c)
        -> retime;

    always @(trim) begin
        settle_share = (STEP_JUMP + STEP_JUMP_RELEASED * units_released(last_trim, trim)
                        + STEP_JUMP_OUT * units_out(trim))
                     * period_ns(trim, sense_kohm, vdd, temp_c) / STEP_SETTLE_NS;
        settle_until = $realtime + STEP_SETTLE_NS;
        last_trim    = trim;
        -> retime;
    end

    // The period above holds only if the plates released by a code change
    // are charged by the boosted keepers. A change that boost does not
    // follow within BOOST_LAG_NS is counted and reported as an error of the
    // model's user, and the period is left as it is.
    localparam real BOOST_LAG_NS = 1.0;
    int unboosted_changes = 0;
    always @(trim) begin
        #(BOOST_LAG_NS);
        if (boost !== 1'b1) begin
            unboosted_changes = unboosted_changes + 1;
            $error("code %0d without boost", trim);
        end
    end

    // settling until 1 fs before its end, the resolution of the timescale
    function automatic logic settling();
        settling = $realtime + 1.0e-6 < settle_until;
    endfunction

    function automatic real period_now();
        period_now = period_ns(trim, sense_kohm, vdd, temp_c);
        if (settling())
            period_now = period_now * (1.0 - settle_share);
    endfunction

    // ring, each half a share of a cycle run off at the present period
    real left, began, rate, wait_ns;
    always begin
        wait (running(en, sense_kohm));
        #(START_NS);
        while (running(en, sense_kohm)) begin
            ring_clk = ~ring_clk;
            left = ring_clk ? DUTY : 1.0 - DUTY;
            rate = period_now();
            while (left * rate > 1.0e-5) begin
                rate    = period_now();
                began   = $realtime;
                wait_ns = left * rate;
                if (settling() && settle_until - $realtime < wait_ns)
                    wait_ns = settle_until - $realtime;
                fork : half
                    #(wait_ns);
                    @(retime);
                join_any
                disable half;
                left = left - ($realtime - began) / rate;
            end
        end
        ring_clk = 1'b0;
    end

    // mixer flip-flop
    initial beat = 1'b0;
    always @(posedge ref_clk) begin
        beat <= ring_clk;
    end

endmodule
