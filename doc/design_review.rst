.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and how each is covered
.. ----------------------------------------------------------------------------

=========================
frisk-ring design review
=========================

1. Findings
===========

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. The first transistor version was reviewed once
more (findings R3-1 to R3-10), and so was the landing with the drawn core, the
model and the logic (findings R4-1 to R4-12, and P4-1 to P4-5 from the review
of the plan's changes). Each finding below carries the bench or test that now
shows it. A figure quoted here comes from ``signoff sim`` of the named bench
at the named commit, on the extracted core and without mismatch, unless the
row says otherwise. The table below lists each finding, its severity, the fix
or the reason for none, and what covers it.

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
       The whole-block bench uses code 37, the code nearest 20.3 MHz at tt.
     - Rows trim_top_ss_cold and trim_bottom_ff_hot (bench trim_ends), and
       row beat_calibrated, which runs the calibration logic on the model
       fitted at each corner at 2.25, 2.30, 2.50, 2.70 and 2.75 kOhm.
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
       The recorded 50 mV common-mode step on each CMFB input moves each
       tap by 49 mV, which settles within 105 ns with at most 2.2 %
       overshoot and no ringing at tt, ss_cold and ff_hot.
   * - DR4
     - Stage gain below 2 at ff_hot and ss_cold.
     - high
     - 100/0.5 LVT pair at 62.5 uA on a constant-gm bias whose core has the
       pair's current density.
     - Row stage_gain (figure stage_gain_r2250 of the gain bench).
   * - DR5
     - A kick released with enable leaves no differential state.
     - medium
     - Kick released after bias-ready. The plan's switch on one sense output
       did not work either (see the note on the start kick): the ring's DC
       feedback pulls the other output along. The kick now holds reference
       stage 2 fully differential and lets go about 0.14 us after ready.
     - Figures kick_v_r2500 and kick_v_r2250 and row startup (bench
       startup). The recorded run with the kick disabled does not start
       later on the extracted core: the layout's asymmetry starts the ring
       0.04 to 0.13 us sooner than the kick does (0.42 against 0.48 us at
       tt, 0.56 against 0.69 us at ss_cold). The kick is kept, because it
       sets the start without relying on an asymmetry of unknown sign and
       size, and it costs that much of the 2 us row.
   * - DR6
     - Ring benches read frequency while the ring still settles.
     - medium
     - Limit-cycle start by initial condition, 0.6 us discarded once the
       trim plates were held (1.5 us before), fixed cycle counts, and a
       half-window check in the measurement code.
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
     - Every count, the wait for the first edge included, times out after
       256 reference cycles, and a timeout is a missing beat. After a slow
       or missing beat the logic steps one code down and goes on only if
       that code reads faster than the window, otherwise it flags no-lock
       and returns to code 32. A code is accepted after two successive
       periods inside the window, and code 63 inside the window ends in
       no-lock. A phase jump can add a beat edge within two cycles of the
       code change (note on the phase jump's extra edge), so edges in the
       first 8 cycles after a change are ignored as well.
     - Cases dr8_open, dr8_disabled, dr8_20m05, dr8_19m70, dr8_21m_jump30,
       dr8_21m_jump70, stop_code50, stop_code0, edge_199_counts and
       edge_200_counts of the logic bench.
   * - R2-1
     - Near 30 MHz a sampled beat sticks. At ff_hot with 2.25 kOhm the
       search passes 30 MHz, where a duty cycle off 50 % holds the flip-flop
       output for about 100 clocks, so a count inside the window locks at
       the wrong code, or a gap over 256 clocks gives a false no-lock.
     - medium
     - A single long period inside the window is followed by the short
       periods of a beat near 10 MHz, so the two-period rule steps on past
       it. A hold over 256 cycles is a missing beat, and the next code,
       about 1 % from 30 MHz, reads faster than the window, so the search
       goes on there too. The limiter's duty cycle is 49.8 to 50.7 % at the
       three corners, which shortens the hold but can't remove it.
     - Cases r2_1_ff_hot_r2250_duty498, r2_1_ff_hot_r2250_duty507,
       r2_1_ff_hot_r2250_duty450, r2_1_ff_hot_r2250_duty550, the same four
       at 2.30 kOhm, r2_1_code63_30m_hold100_duty507,
       r2_1_code63_30m_hold330_duty550 and r2_1_code63_30m_stuck_duty498
       of the logic bench. How near a search at ff_hot comes to 30 MHz
       depends on the fitted parameters, so the last three cases place
       code 63 there and start the hold on the first beat edge that the
       logic reads.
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
     - frisk_core is drawn by a Magic script. Its configuration of kind
       analog carries DRC, LVS, the area, the layout fault and the
       sensitivity bench on the extracted core, and every bench of the
       front end's configuration simulates the same extracted core.
     - The drawn core's configuration, and fault core_pair_drains_swapped
       (caught by LVS).
   * - R3-1
     - Switched-out trim plates float and charge through their switches'
       junctions, so at ff_hot the period creeps by 70 ps over 3 us.
     - high
     - Four keepers that held the plate at vss failed (note on the floating
       trim plates). R4-1 replaces them with keepers that hold every
       switched-out plate above vss.
     - As R4-1.
   * - R3-2
     - Sensitivity 0.2545 at ff_hot (0.2505 at code 63) leaves no margin for
       extraction.
     - high
     - The sensitivity bench at ff_hot with the sense node's capacitance
       moved a quarter each way read 0.2726 (lighter) and 0.2389 (heavier)
       against 0.2545, so the ring behaves as a near-linear one. The sense
       node now carries 0.71 of a reference node's capacitance, and its
       trim unit is scaled alike (R3-9). The extracted core reads 0.281 at
       ff_hot.
     - Rows sensitivity, sensitivity_mismatch, sensitivity_code0,
       sensitivity_code63, and the drawn core's sensitivity row.
   * - R3-3
     - The linearity point moved 2.27 ps at half the step, so the
       nonlinearity could not be told from the solver's error.
     - high
     - repeat_ps is now the change of the second difference
       P(-2 %) + P(+2 %) - 2 P(0) at half the step, which carries the
       curve's shape while the solver's common error falls into the fitted
       line. The whole sweep at half the step is a make target, recorded
       once at each corner. The row is met at tt and missed at ss_cold,
       where three attempts (note on the second difference at ss_cold)
       showed the curve's error scattering with the step by about 1 ps.
     - Row linearity_repeat, and the recorded sweep at half the step.
   * - R3-4
     - Supply pushing 2.02 %/V at ss_cold from the bias's supply rejection.
     - medium
     - The bias's PMOS mirror is cascoded, so its unit current moves 0.5 to
       0.8 % over the supply range instead of 2.6 to 5.2 %.
     - Row supply_pushing.
   * - R3-5
     - CI over its CPU budget before the drawn core, the model and the flow.
     - high
     - Ring benches drive the static codes through 1 kOhm instead of kit
       buffers, step the sensor and the code inside one transient, run the
       trim search inside one paused transient, and read shorter windows.
       The extracted core is simulated with its parallel fingers merged and
       its shorted dummies dropped, which halves its cost. Ratio benches
       step at 800 ps (400 ps where a read's settling check needs it), the
       beat benches stop on the third beat edge, the linearity decks size their levels
       from the ring's own period at the default tolerance, and the stage
       gain has a bench of its own. The trim MSB fault aims at the
       one-corner row trim_bottom_ff_hot.
     - The CPU of every bench in the closing note of each landing.
   * - R3-6
     - The cmfb bench opened the loops of the schematic only.
     - medium
     - The centre taps are labelled in the layout, and the bench moves the
       CMFB input gate off its tap in whatever netlist signoff gives it.
     - Row cmfb_phase_margin on the extracted core, and fault
       cmfb_inputs_swapped, now planted in the layout.
   * - R3-7
     - The common-mode step, the start-up without the kick and the
       crossings were listed but not run.
     - medium
     - Each is a make target whose run is recorded in doc/ with its command.
     - The records of the crossings, the common-mode step and the start-up
       without the kick.
   * - R3-8
     - The stage-gain fixture loaded the stage with ideal resistors.
     - low
     - The fixture's next stage carries frisk_load.
     - Row stage_gain and figure stage_gain_r2500 of the gain bench.
   * - R3-9
     - A lighter sense stage with equal trim units bends f(code) and takes
       the top step to about 1.04 %.
     - high
     - The trim unit follows its node's capacitance: 4.08 um on the sense
       nodes and 4.845 um on the reference nodes.
     - Rows trim_step, trim_step_mismatch, sensitivity_code0 and
       sensitivity_code63.
   * - R3-10
     - A keeper's load and its plate settling change with the code.
     - medium
     - A keeper at vss left a released plate at the node's offset at the
       switch edge. The keepers of R4-1 are off once a plate is released
       and boosted, so they add no load that follows the code.
     - Rows trim_step and trim_plate_floor (bench trim).
   * - R4-1
     - Switched-out plates still float, and a keeper at vss can't hold them:
       their negative peaks make the off switch conduct, so nonlinearity
       had no value at ff_hot.
     - high
     - An NMOS follower from vdd on every plate (frisk_trim), its gate at a
       holding level from an LVT replica while its bit is out and at vss
       while it is in (frisk_hold), and the holding level raised by about
       0.4 V for 150 ns at every code change by frisk_cal's boost. The
       precharge alternative, run once, drifted 25 to 39 ps after a
       release, because its rail did not follow the keepers' level (note
       on the floating trim plates).
       Switching a bit in dumps the plate's charge on the node, and with
       the plates at 0.35 to 0.85 V the ring took 0.35 us to recover at
       ss_cold (note on the trim bench at ss_cold after a plate dump).
     - Row trim_plate_floor (lowest switched-out plate in every read
       window: 0.285, 0.164 and 0.455 V at tt, ss_cold and ff_hot, commit
       054c930); the trim bench's settling check at 2 ps in every code
       window at every corner; nonlinearity and linearity_repeat with values
       at every corner; the record Trim plate keepers (a release of 31
       units, and the floating plates of the first version).
   * - R4-2
     - Magic counts each MIM's metal4 over metal3 plate overlap beside the
       capacitor device, so silicon runs about 2 % faster than the
       signed-off ring and code 0 at ff_hot misses 20.4 MHz.
     - high
     - The finger merge takes the kit's area coefficient (84.03 aF/um2)
       times each MIM's drawn area off the capacitor between its nets (note
       on the extracted MIMs). The trim unit is 4 % larger and the fixed
       MIMs 1.2 % larger (note on the trim coverage on the corrected
       extraction).
     - Rows trim_top_ss_cold and trim_bottom_ff_hot (20.940 and 20.147 MHz
       at commit 054c930), the four crossings' trim ends made again, and
       the record of both ends on the uncorrected netlist
       (``make -j2 mim-overlap``).
   * - R4-3
     - The start kick draws 220 to 340 uA while the block is disabled.
     - high
     - The kick node is NOR(ready, en_n) in frisk_core, so a disabled block
       holds it low whatever the bias does (note on the kick's disabled
       current).
     - Rows disabled_current and disabled_current_tt (bench disabled), and
       row startup.
   * - R4-4
     - The trim arrays are simulated with no wire loads.
     - medium
     - frisk_trim carries estimated loads from a unit's drawn geometry:
       the bottom plate in metal3 (1.4 fF a unit with its strap), 0.5 fF a
       bit, and 0.3 fF a unit with 5 fF more on the top-plate routing.
     - Rows trim_span, trim_step, trim_top_ss_cold and trim_bottom_ff_hot.
   * - R4-5
     - The model's temperature and supply terms do not come from block
       simulations.
     - high
     - The reference resistors keep the kit's body coefficients of
       res_high_po as their structural term, on the body's share of each
       resistor (0.824; the kit's heads carry none, note on the reference
       resistors' heads). Linear residuals on the sense, reference and
       fixed delays are fitted per corner at a second supply (inside the
       fit run, with the inputs buffered on vdd, note on the supply step)
       and a second temperature (a run of its own, three points), and two
       points are held out at a third supply and at a third temperature.
       The fixed delay is not scaled by the trim, so the terms follow the
       code. The module's defaults are the tt set.
     - Row model_agreement over R, code, supply and temperature (0.072,
       0.059 and 0.175 % at tt, ss_cold and ff_hot; held-out third
       temperature 0.072, 0.031 and 0.175 %, third supply 0.030, 0.028 and
       0.029 %, make model-params at commit e581764), and row
       model_temperature_tt.
   * - R4-6
     - The calibration logic has never run against the transistor ring.
     - medium
     - The code change's transient is fitted per corner from the model
       bench's code steps: the ring gains 0.02 to 0.03 cycles at a change,
       0.005 more a unit switched out and 0.001 more a unit left out, over
       150 to 190 ns, while the boost lifts the switched-out plates. The
       model carries it, and retimes the edge in progress at every input
       change (note on the model's code step). One co-simulation of
       frisk_cal driving the whole block on transistors through d_cosim
       with Icarus, outside CI, at tt with 2.5 kOhm and at ff_hot with
       2.25 kOhm, is recorded beside the model's search at the same points
       (record Calibration logic on the transistor ring, ``make -j2 cosim``):
       both searches agree code for code, lock at 37 at tt and at 2 at
       ff_hot. The ff_hot run was made at commit 2346a28, before beat was
       sampled on the falling edge and before the bias's lag comparator was
       resized; the logic bench's log is identical across the first, and
       the second moves the ready signal only. The logic bench checks that
       the model's ring is above the reference at every lock.
     - Row model_code_step (0.071, 0.082 and 0.090 cycles at tt, ss_cold
       and ff_hot, commit e581764), the co-simulation record, and row
       logic_bench.
   * - R4-7
     - The beat input's hold timing rests on an unstated clock balance.
     - medium
     - frisk_cal samples beat on the falling edge of clk and runs its edge
       detector on the rising edge, so the mixer's clock may lie up to
       10 ns either side of the edge at frisk_cal's clk pin. The input
       delays of beat carry that range and the dfxtp_1's clock-to-Q. The
       search judges the same counts as before, and the logic bench's log
       at commit 18a5768 is identical to that of the commit before it.
     - Row flow_slack. The setup slack of beat is 13.96 and 14.00 ns and
       its hold slack 14.81 and 14.97 ns at the slow and fast corners
       (flow bench, commit 37c038a).
   * - R4-8
     - Code 63 inside the window ends in no-lock, 0.8 % from the edge at a
       crossing.
     - low
     - Open, for the signed beat.
     - Listed in signoff/pending.
   * - R4-9
     - Nothing shows that the model-agreement row can fail.
     - low
     - A planted fault in the model, tests/faults/model_ref_temperature_dropped.patch,
       leaves out the reference resistors' temperature term. It aims at
       row model_temperature_tt, the held-out 0 C at tt, so its rerun costs
       one corner of the model bench.
     - The fault entry model_ref_temperature_dropped (0.76 % at tt against
       0.3 % in a replay of the model-params run's transistor waveforms at
       commit e581764).
   * - R4-10
     - Figures that name no run, or that disagree between documents.
     - medium
     - The README, the datasheet and this table take their figures from one
       sign-off run and name it. Records that cited commits lost from the
       history, or that came before the segmented reference legs, are made
       again or name the commit they ran.
     - Reading each document against the final sign-off run.
   * - R4-11
     - The code that publishes figures has no tests.
     - medium
     - Tests of tools/ringpost.tcl (sensitivity, pushing, start-up and trim
       ends from synthetic rings of known frequency) and of the worst pick
       of tools/readme_table.tcl, each with a factor of 2, a swapped sign,
       unequal values in both orders, and missing or garbled input.
     - tests/ringpost.test and tests/readme_table.test.
   * - R4-12
     - The supply range runs to 1.98 V, above the kit cells'
       characterisation at 1.95 V.
     - low
     - The datasheet's operating conditions say so, and the range stays.
     - The datasheet, section 3.
   * - P4-1
     - A one-sided clamp never finishes settling a released plate.
     - high
     - The boost of R4-1.
     - As R4-1, and the record Trim plate keepers.
   * - P4-2
     - Tracking with a magnitude-only beat folds the reading.
     - high
     - Open, for the signed beat and the tracking mode.
     - Listed in signoff/pending.
   * - P4-3
     - The keeper, the model's temperatures and the faults take CI over
       12,000 CPU seconds.
     - high
     - Measured on one run before the rest was built: the keepers added
       about a quarter to the trim bench (156 to 193 CPU s at ff_hot).
       Paid for by reads from 0.6 us, two sensor levels in the sensitivity
       benches, the carry codes alone in the trim bench's mismatch samples,
       30 cycles a linearity level, a trimmed search placed from two rings,
       and the trim MSB fault's model rerun aimed at one corner (row
       trim_msb_ratio).
     - The CPU of every bench in the closing note. The model's second and
       third temperature, its code step and the model fault were measured
       on one run before the rest was built; the clean-clone run of commit
       dab2dc9 took 12,705 CPU seconds, over the 12,000 allowed, and the
       item stands in signoff/pending (ci_cpu_budget).
   * - P4-4
     - A temperature term fitted at two temperatures is a chord.
     - medium
     - The kit's coefficients stay as the structural term, on the
       resistors' body share, and only linear residuals are fitted (R4-5).
       Each corner fits the far end of the temperature range, so only tt
       extrapolates, to 0 C. At -40 C the tt ring's period at the model
       bench's 400 ps step wanders between two values 7 ps apart, which no
       read settles, so tt is not held out there.
     - Rows model_agreement and model_temperature_tt.
   * - P4-5
     - The overlap fix and the trim wire loads remove coverage at the
       crossings.
     - medium
     - The unit re-spanned as well as the fixed MIMs re-centred (R4-2).
     - The crossing runs' trim ends: 20.669 MHz for code 63 at
       ff_cold_high_passives and 20.346 MHz for code 0 at
       ss_hot_low_passives, commit 054c930.
   * - R5-1
     - No code at ss, high passives, 125 C or ff, low passives, -40 C.
     - high
     - Oxide for 0.45 of each node's fixed capacitance, trim re-spanned.
     - Rows trim_top_ss_hot, trim_bottom_ff_cold, beat_calibrated_ends.

2. Rules of the calibration logic
=================================

The calibration logic must accept a code only after two successive beat
periods inside the window. After a slow or missing beat it tries the next
code and goes on only if that code's beat is faster than the window,
otherwise it flags no-lock. Every count times out after 256 reference
cycles, and the first beat edge after each code change is ignored, as is
any edge in the first 8 cycles after the change.
