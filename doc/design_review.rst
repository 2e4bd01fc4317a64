.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and how each is covered
.. ----------------------------------------------------------------------------

=========================
frisk-ring design review
=========================

1. Findings
===========

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. Every case below was worked by hand, so each
carries the bench or test that now shows it. Figures quoted here are from
``signoff sim`` runs of the named bench on the schematic, without mismatch,
unless the run is named otherwise. The table below lists each finding, its
severity, the fix or the reason for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Trim range centred at tt. Code 0 at ff_hot with 2.25 kOhm runs above
       20.4 MHz, so the search ends in no-lock for low sensor resistance.
     - high
     - Range placed on its two ends. Code 63 at ss_cold with 2.75 kOhm must
       run above 20.6 MHz, code 0 at ff_hot with 2.25 kOhm below 20.4 MHz.
       The whole-block bench uses code 36, the code nearest 20.3 MHz at tt.
     - Rows trim_top_ss_cold and trim_bottom_ff_hot (bench trim_ends).
       The model bench's locking at 2.25, 2.30 and 2.75 kOhm is not built.
   * - DR2
     - Trim step of 1.07 % with arrays on the reference stages alone.
     - high
     - The same 6-bit array on all six stage outputs, one code. The sense
       MIM is reduced by the sensor's wiring.
     - Bench trim at codes 63, 62, 61, 60, 59, 56, 55, 48, 47, 32, 31, 16,
       15, 1 and 0; rows sensitivity_code0 and sensitivity_code63.
   * - DR3
     - A five-transistor CMFB with a high-impedance output on the load gates
       leaves about 3 degrees of margin.
     - high
     - Diode-loaded CMFB amplifier mirrored into the stage loads.
     - Bench cmfb, each stage at codes 0 and 63 and at 2.25 and 2.75 kOhm.
       The 50 mV common-mode step on a centre tap is not run yet.
   * - DR4
     - Stage gain below 2 at ff_hot and ss_cold.
     - high
     - 100/0.5 LVT pair at 62.5 uA on a constant-gm bias whose core has the
       pair's current density.
     - Figure stage_gain_r2250 of the startup bench.
   * - DR5
     - A kick released with enable leaves no differential state.
     - medium
     - Kick released after bias-ready. The plan's switch on one sense output
       did not work either (see the note on the start kick): the ring's DC
       feedback pulls the other output along. The kick now holds reference
       stage 2 fully differential and lets go about 0.14 us after ready.
     - Figures kick_v_r2500 and kick_v_r2250 and row startup (bench
       startup). The run with the kick disabled is not made yet.
   * - DR6
     - Ring benches read frequency while the ring still settles.
     - medium
     - Limit-cycle start by initial condition, 1.5 us discarded, fixed cycle
       counts, and a half-window check in the measurement code.
     - Test period-settling of the measurement tests (a decaying-frequency
       transient must fail), and figure repeat_ps of the linearity bench
       (the middle point at half the step and twice the settling).
   * - DR7
     - CI over its 30 minute aim.
     - medium
     - Limit-cycle starts, one transient for all trim codes, 200 ps steps
       where the figure allows.
     - The CPU of each bench, recorded from the first whole run.
   * - DR8
     - Calibration hangs or locks falsely on a slow or missing beat.
     - medium
     - The rule is part of the calibration logic's description (see
       section 2).
     - Open: the calibration logic is not built.
   * - R2-1
     - Near 30 MHz a sampled beat sticks. At ff_hot with 2.25 kOhm the
       search passes 30 MHz, where a duty cycle off 50 % holds the flip-flop
       output for about 100 clocks, so a count inside the window locks at
       the wrong code, or a gap over 256 clocks gives a false no-lock.
     - medium
     - The rule is part of the calibration logic's description (see
       section 2). The limiter's duty cycle is 49.8 to 50.7 % at the three
       corners, which shortens the hold but can't remove it.
     - Open: the calibration logic is not built.
   * - R2-2
     - The trim bench never measures the carries into bits 2 and 3, so a
       bit 3 of 9 units would pass with a true step of 1.7 %.
     - medium
     - Codes 60, 59, 56 and 55 added to the trim bench, in the nominal and
       the mismatch runs.
     - Bench trim.
   * - R2-3
     - No configuration judges the drawn core, so the extracted rows pass on
       the schematic and the layout fault has no check.
     - high
     - A configuration of kind analog for frisk_core, with DRC, LVS and the
       layout fault, running sensitivity, linearity and cmfb on the
       extracted netlist at every corner.
     - Open: frisk_core is not drawn yet.

2. Rules for parts not built yet
================================

The calibration logic must accept a code only after two successive beat
periods inside the window. After a slow or missing beat it tries the next
code and goes on only if that code's beat is faster than the window,
otherwise it flags no-lock. Every count times out after 256 reference
cycles, and the first beat edge after each code change is ignored.

The drawn core gets its own configuration of kind analog, with a locked
limits file holding its rows, its DRC and LVS, and the layout fault (a
common-centroid pair's drains exchanged). The sensitivity, linearity and
cmfb benches run there on the extracted netlist at every corner, to the
specification's limits. The cmfb bench opens each loop in a copy of the core
netlist, so on the extracted core it needs the CMFB inputs as labelled nets.
