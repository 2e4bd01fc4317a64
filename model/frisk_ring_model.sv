// ------------------------------------------------------------------------------
// frisk_ring_model.sv    real-number model of the frisk-ring front end
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module frisk_ring_model #(
    // fit conditions
    parameter real VDD_FIT           = 1.80,     // V
    parameter real TEMP_FIT          = 27.0,     // C
    parameter real SENSE_MID_KOHM    = 2.5,

    // stage delays at code 63, half a period each
    parameter real SENSE_NS_PER_KOHM = 2.29,
    parameter real SENSE_BOW_NS      = 0.0,      // at +-10 % of SENSE_MID_KOHM
    parameter real REF_STAGE_NS      = 7.01,
    parameter real FIXED_NS          = 0.0,      // set by no capacitance

    // capacitance each trim bit adds when switched in, share of the node's
    parameter real TRIM_WEIGHT_0     = 0.009206,
    parameter real TRIM_WEIGHT_1     = 0.018412,
    parameter real TRIM_WEIGHT_2     = 0.036825,
    parameter real TRIM_WEIGHT_3     = 0.073650,
    parameter real TRIM_WEIGHT_4     = 0.147300,
    parameter real TRIM_WEIGHT_5     = 0.294600,

    // supply and temperature
    parameter real PUSHING_PER_V     = 0.004,    // fractional frequency per volt
    parameter real REF_TC1           = 514e-6,   // res_high_po body, 1/K about 30 C
    parameter real REF_TC2           = 1.22e-6,  // 1/K^2

    // readout
    parameter real DUTY              = 0.5,      // share of the period that ring_clk is high
    parameter real TRIM_PHASE_JUMP   = 0.0,      // cycles added at a code change
    parameter real START_NS          = 500.0,    // enable to first edge
    parameter real SENSE_MIN_KOHM    = 0.1,      // outside these the ring stops
    parameter real SENSE_MAX_KOHM    = 100.0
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

    function automatic real ref_resistance(input real celsius);
        ref_resistance = 1.0 + REF_TC1 * (celsius - 30.0) + REF_TC2 * (celsius - 30.0) ** 2;
    endfunction

    // The bow is fitted between 2.25 and 2.75 kOhm. Beyond that it goes on
    // along its tangent, so the period stays monotonic in the sensor.
    function automatic real bow(input real kohm);
        real x;
        x = (kohm / SENSE_MID_KOHM - 1.0) / 0.1;
        bow = (x > 1.0 || x < -1.0) ? 2.0 * (x < 0.0 ? -x : x) - 1.0 : x * x;
    endfunction

    // period = 2 (sense delay + 2 reference delays + fixed delay)
    function automatic real period_ns(input logic [5:0] code, input real kohm,
                                      input real supply, input real celsius);
        real scale, sense_ns, ref_ns;
        scale    = 1.0 + trim_load(code);
        sense_ns = scale * (SENSE_NS_PER_KOHM * kohm + SENSE_BOW_NS * bow(kohm));
        ref_ns   = scale * REF_STAGE_NS * ref_resistance(celsius) / ref_resistance(TEMP_FIT);
        period_ns = 2.0 * (sense_ns + 2.0 * ref_ns + FIXED_NS)
                  / (1.0 + PUSHING_PER_V * (supply - VDD_FIT));
    endfunction

    function automatic logic running(input logic enable, input real kohm);
        running = enable === 1'b1 && kohm >= SENSE_MIN_KOHM && kohm <= SENSE_MAX_KOHM;
    endfunction

    real period;
    real jump_ns;

    initial begin
        ring_clk = 1'b0;
        jump_ns  = 0.0;
    end

    // a code change moves the ring's phase at its next edge
    always @(trim) begin
        jump_ns = TRIM_PHASE_JUMP * period_ns(trim, sense_kohm, vdd, temp_c);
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

    // ring, a pending phase jump added to whichever half starts next
    real half_ns;
    always begin
        wait (running(en, sense_kohm));
        #(START_NS);
        while (running(en, sense_kohm)) begin
            period   = period_ns(trim, sense_kohm, vdd, temp_c);
            ring_clk = 1'b1;
            half_ns  = DUTY * period + jump_ns;
            jump_ns  = 0.0;
            #(half_ns);
            ring_clk = 1'b0;
            half_ns  = (1.0 - DUTY) * period + jump_ns;
            jump_ns  = 0.0;
            #(half_ns);
        end
        ring_clk = 1'b0;
    end

    // mixer flip-flop
    initial beat = 1'b0;
    always @(posedge ref_clk) begin
        beat <= ring_clk;
    end

endmodule
