Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the
specification added cases S1 to S3. Each row gives the failing case, its severity, the fix
(or the reason for none) and the test or run that covers it. A test marked pending is not
built yet and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Replica leak: ramping from -V_ref to 0 leaves 3 pi / A of corner error.
     - fatal
     - Preset to -V_ref/2 and compare with +V_ref/2, so the leak cancels to first order. Load 1 and its copy carry the output-conductance trim.
     - ``startup`` bench, row ``replica_leak`` at typical, with the ramps at code 29 next to the trim point (0.143% on the extracted core in the ``.ci/run`` of commit 55ba42f); ``calibrate`` at every corner.
   * - R2
     - Replica offset of about 1.2 mV sigma moves the corner by 2.4% per sigma.
     - fatal
     - Chop at mid-window. The step polarity and the outputs of the transconductor, and separately of the load copy and Gm_fb dummy, swap on the falling clock edge.
     - Row ``replica_offset`` over 30 samples (0.41 mV sigma on the extracted core in the ``.ci/run`` of commit 55ba42f). ``corner_trimmed`` over 12 mismatch samples at every corner.
   * - R3
     - A half unit on the replica's side makes the search truncate by up to 1.5 LSB.
     - fatal
     - The filter banks carry the half unit and the replica's banks short it, so a kept bit means C(code) - Cu/2 < C_target.
     - Bench ``sar_bench``: the cocotb bench sweeps the target across the bank in 1/16-LSB steps around a model of the replica with the half unit on the filter's side (1041 targets, 0 failures). The model's code-to-corner sweep (``make model-runs``). ``calibrate`` at ss, 0 C and ss, 85 C.
   * - R4
     - The inverting transconductor with a straight step ramps the wrong way and the code sticks at 000000.
     - fatal
     - The step goes in crossed while chop is low, and the comparator's q is high when the ramp passed the reference.
     - ``startup`` bench, row ``replica_direction`` (+318 mV at typical); ``calibrate`` at typical ends at code 27.
   * - R5
     - Mid-supply switches without overdrive at ss, 0 C, and a reference centred at mid-supply drives current through the preset switches.
     - serious
     - The IP exports vcm, the step and reference are centred on it, and the preset, chopper and step switches use L = 0.5 um. The comparator has PMOS input pairs.
     - ``make review-cases``, R5 part, threshold bench at reltol 1e-4: 50 mV of reference common mode moves the aimed-for capacitance by +0.71% and -0.12% at ss, 0 C and by +0.86% and -0.84% at ff, 85 C, against 0.1%, open. ``calibrate`` at ss, 0 C.
   * - R6
     - DC gain falls to -1.2 dB at ff, 85 C with 20 units of output conductance on node 1.
     - serious
     - Load 1 carries a cross-coupled trim inverter (0.36 um and 1.08 um at L = 2 um).
     - ``dc_gain`` at every corner.
   * - R7
     - Off-capacitor coupling leaves the bank below 3:1.
     - serious
     - 63 Cu = 3.15 C0, bottom-plate and switch parasitics estimated in the bank cell.
     - ``bank`` at every corner (3.89 at typical); row ``span_at_node`` on the filter with the extracted core (3.07 to 3.37 in the ``.ci/run`` of commit 55ba42f).
   * - R8
     - A comparator sized for 2.0 mV sigma fails the 30-sample row half of the time.
     - serious
     - Both input pairs sized for 1.6 mV sigma or less.
     - ``comparator`` with 30 samples (1.24 mV sigma at typical in the ``.ci/run`` of commit 55ba42f). ``make review-cases PARTS=r8`` with both tails at 2 um: 1.494 mV sigma at typical and 1.377 mV at ss, 0 C over 300 samples; runs of 30 consecutive samples reach 1.905 mV. With pair A's tail at 3.6 um the row reads 1.25 mV, and the 300-sample run gives 1.548 mV at typical and 1.378 mV at ss, 0 C, with runs of 30 up to 1.956 mV (Verification outside CI, "Review cases R5, R8 and R9").
   * - R9
     - The strobe and the preset release race the window's edges.
     - minor
     - The window is one control's time between two rising edges. The preset releases first, the window opens two kit delay cells later, and the strobe is the clock gated by the window's edge after the window's first three cells, which then crosses copies of the window's two RC stages and three delay cells.
     - ``make review-cases``, R9 part, with the strobe gated by the window's edge and the threshold bench at reltol 1e-4 (commit 9b5996b): the strobe path moves the threshold by -0.007% and -0.008%, the preset path by -0.012% and -0.008% and the window path by +0.017% and +0.005% at ss, 0 C and ff, 85 C, against 0.05%. At reltol 1e-3 the window path had read +0.137% and -0.140%, which was the solver's error (Design failures, "Threshold search read the solver's tolerance").
   * - S1
     - With out+/out- on one pair and ref+/ref- on the other, each pair carries 157 mV at the decision and the offset grows, which a bench at zero reference misses.
     - serious
     - Pair A has inp and refp, pair B inn and refn, each with its own tail, so both balance at the decision.
     - ``comparator`` measures the offset with the reference at 157 mV.
   * - S2
     - The corner budget counts the replica's mismatch but not Gm_fb, Gm_2, Load 1 and Load 2.
     - serious
     - The unit is 2 um long (2 um2 NMOS, 6 um2 PMOS), which keeps each five-unit transconductor near 0.4% of gm at 3 sigma by the kit's coefficients.
     - ``corner_trimmed`` over 12 samples a corner; ``make mismatch`` over 24 samples at ss, 85 C and ff, 0 C (Verification outside CI, "Calibration over 24 samples").
   * - S3
     - A reference that ignores node 2's output conductance centres the corner low.
     - serious
     - V_ref/2 = 152 mV was taken from the replica ramp and the filter's AC corner at typical, which include node 2's output conductance and every parasitic.
     - ``calibrate`` at typical (10.07 MHz).
   * - R10
     - Trimmed corner above 10.6 MHz over mismatch at ss, 85 C. The trim point sat +3% high there and the ramp stepped at the mid-window swap.
     - fatal
     - The replica keeps only its transconductor behind the chopper and copies node 1's other capacitance with devices that put no current into the bank. The step is off for two RC stages of kit buffers, rppd and cap_cmim around the swap (3 to 4 ns), and the window's closing edge passes the same two stages. Both filter nodes carry copies of the replica's switch gates.
     - ``code_table`` at every corner (rows ``bank_step`` and ``span_at_node``), ``corner_trimmed`` with 12 samples, the 24-sample runs of ``make mismatch``.
   * - R11
     - Trim headroom of four codes or less at both ends of the bank.
     - serious
     - The calibrate bench prints the codes left at both ends. C0 is sized on the extracted core.
     - Rows ``trim_headroom_slow`` (at least 2) and ``trim_headroom_fast`` (at least 4) at every corner over 12 samples.
   * - R12
     - The start-up bench drove the replica's control pins with ideal edges.
     - minor
     - The kit-cell drivers of the IP are one subcircuit (``sequencer``), which the benches drive from sources with the search logic's edges.
     - ``startup`` and ``code_table`` at every corner.
   * - R13
     - Schematics without wires.
     - minor
     - The StrongARM is drawn by hand with wires. The generator draws the unit cells with wires and checks every drawn net against its device list.
     - The netlists that CI builds from the sheets.
   * - R14
     - The bank rule of R11 leaves no room at 3 sigma.
     - serious
     - At least 2 codes to the slow end and 4 to the fast end at the nominal run, and a step of at most 3% at the slow corner's code.
     - Headroom rows, ``bank_step`` at every corner.
   * - R15
     - The corner budget does not close with a chopped residue of 2.84 mV.
     - serious
     - The residue came from the load copy's gate capacitance on the chopped side, shared with the offset ramp's mid-window value at the swap. The load copy is no longer chopped.
     - Row ``replica_offset`` over 30 samples.
   * - R16
     - Twelve fixed-seed samples cannot show a 3 sigma row.
     - serious
     - Longer runs outside CI.
     - ``make mismatch``: 24 samples, 5 above 10.6 MHz at ss, 85 C and none outside at ff, 0 C. ``make tail``: 200 samples, 9.37 MHz at +3 sigma at ss, 85 C (missed) and 9.43 to 9.97 MHz at ff, 0 C.
   * - R17
     - Span at the node under 3:1 at the fast corner.
     - minor
     - The span is read from the filter's .ac corner at codes 0 and 63.
     - Row ``span_at_node`` at every corner.
   * - R18
     - A code held while temperature or supply moves, or step and reference driven through kilohms, leaves the trimmed corner outside its window.
     - serious
     - Datasheet: recalibrate after either moves; at most 100 ohm a pin.
     - Not simulated; benches read where they calibrate.

The replica and bank changes that close R10 and R15 were reviewed before they were simulated,
three times, each time by a reader who had only the specification and the change. Cases C1 to
C7 come from the first version (a pause of two delay cells, a wider load chopper), D1 to D3 from
the second (the load copy replaced by currentless copies) and E1 to E4 from the bank's phase
lead. F1 to F6 come from a fourth review, of the sequencer's delay chains replaced by RC stages
(a kit buffer into an rppd resistor and a cap_cmim capacitor), which cut the whole-circuit
calibration run from about 160 s to 96 s at typical. The reader ran the sequencer alone over
the five MOS corners, the three passive corners, 0 and 85 C and both supply ends.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A pause of two delay cells is about one time constant of the gates' tie (0.54 ns at ss, 85 C), so 25 to 60% of the step is still on the gates at the swap.
     - serious
     - Eight cells: the choppers swap after six, the step returns two cells later, and the window's closing edge passes eight. The cells were later replaced by RC stages (F1 to F6).
     - ``code_table`` at every corner.
   * - C2
     - The slow corner's step is set by C_target over Cu, so C0 alone cannot bring it under 3%, and lowering C0 costs the fast end a code.
     - serious
     - The unit and C0 are sized together on the extracted core.
     - Rows ``bank_step``, ``trim_headroom_slow``, ``trim_headroom_fast`` and ``span_at_node``.
   * - C3
     - Replica-only capacitance (the wider chopper's junctions, about 50 fF) moves the trim as Delta (1/C - 1/C_typical).
     - serious
     - The load copy and its chopper were removed instead of widened, and both filter nodes carry copies of the replica's switch gates. The replica node then reads 61 to 66 fF below node 1 (a half unit is 57 fF).
     - AC bench of both nodes at three corners; ``code_table``.
   * - C4
     - The chopped offset depends on the clock's duty cycle, 0.26 mV sigma per 1% with the old load copy.
     - serious
     - With only the transconductor chopped, the reviewer of the second version puts it at 0.58 mV sigma at 45% or 55% duty. The clock's duty is specified as 45 to 55%.
     - Row ``replica_offset`` at 50% duty. ``make duty`` on commit 2faba99: 1.21 mV sigma at 45%, 0.41 mV at 50% and 0.40 mV at 55% duty over the row's 30 samples at typical, against 1 mV, so 45% is listed as open (Verification outside CI, "Clock duty"). Over 100 samples at 45% the 9 um unit reads 1.03 mV and the 8.89 um unit 1.13 mV.
   * - C5
     - The step's on-time is not exactly one period (inverter and pin skews, 0.06 to 0.15%).
     - minor
     - Left as it is: the spread over the corners is 0.08 to 0.12%, inside the trim budget.
     - ``code_table`` at every corner.
   * - C6
     - The chop drive was not named, and a delay cell cannot drive the choppers' 0.4 pF.
     - minor
     - The middle delay cell drives a kit buf_4 and inv_4, which drive both choppers.
     - ``startup`` and ``code_table``.
   * - C7
     - Removing the bank's PMOS halves departs from the specification's transmission gates.
     - minor
     - The PMOS halves stay.
     - None needed.
   * - D1
     - Without the load copy, the replica node keeps the transconductor's output conductance, which was read as a 5% shift of the trim.
     - none
     - The case assumed a preset at -V_ref and a comparison at zero. The preset is -V_ref/2 and the comparison +V_ref/2, so the leak cancels to first order and leaves about (GT/C)^2/12, near 0.1%.
     - ``code_table`` (trim point within 0.31% of typical at every corner after E1 to E4).
   * - D2
     - Nothing holds the replica's common mode during the window, so a vcm away from the inverters' trip point drifts it by about 6 times the error.
     - minor
     - vcm is the IP's own trip point (a shorted unit inverter), so the error is mismatch only. The step and reference must be centred on vcm, as the port table says.
     - R5's reference common-mode runs (``make crossings``).
   * - D3
     - With a preset at -V_ref the mid-window voltage is large and the chopped side's charge gives a step of 2 k V_mid.
     - none
     - Same misreading as D1. At the threshold the mid-window voltage is only the offset ramp.
     - Row ``replica_offset`` (0.34 mV sigma).
   * - E1
     - The triode resistance of the bank's fingers follows temperature and supply but only half of the process shift of the transconductors' delay.
     - minor
     - Accepted: the predicted spread is +0.6 / -0.4%.
     - ``code_table``: +0.19, +0.19, 0.00 and +0.31% against typical.
   * - E2
     - A trim inverter on Load 2 sized from the lag alone would raise Q 1% too far.
     - minor
     - No Load 2 trim. Q sits a little under 5/7, which the reference absorbs.
     - ``calibrate`` at typical.
   * - E3
     - Resistance per width of a narrow NMOS depends on the width, so switches scaled by width give no common time constant, and the half unit's finger would be under the minimum width.
     - minor
     - Every switch and resistor is made of identical 0.28 um fingers, one per unit, and the half unit has two fingers in series.
     - ``code_table``.
   * - E4
     - The fast corner trims to code 62 while the span row keeps the fixed capacitance under 31.5 units.
     - serious
     - The unit and C0 are resized together on the extracted core.
     - Rows ``trim_headroom_fast`` and ``span_at_node``.
   * - F1
     - The window's closing edge left the RC falling while the chop edge rose, so the receiving buffers' thresholds no longer cancelled. The step's on-time read 99.06 ns at sf, wcs passives, 85 C, 1.14 V and spread 1.08 ns over the corners (0.20 ns with the delay cells), up to +0.95% on the trim.
     - serious
     - The window's RC is fed from the inverted edge and an inverter follows it, so both paths cross their RC rising. On-time 99.96 to 100.01 ns at eight corners.
     - Sequencer delay bench at eight corners (reader's run); ``code_table`` at every corner.
   * - F2
     - The RC does not follow the MOS corner, so slow MOS with bcs passives at 85 C and 1.14 V left a pause of 2.68 ns before the swap, under the five time constants of the gates' tie.
     - serious
     - The first RC stage is lengthened (rppd 42 um), giving 2.99 ns there and 4.05 ns at ss with wcs passives, which costs nothing because the window gives the pause back.
     - Sequencer delay bench (reader's run); ``make crossings`` at ss, 85 C with bcs passives.
   * - F3
     - The delay bench paired MOS and passive corners only as the five locked corners do, and drove the sequencer from ideal sources.
     - minor
     - The crossings of the specification (passives against transistors) are run by ``make crossings`` on the whole benches, which drive the sequencer through the search logic or its edges.
     - ``make crossings``.
   * - F4
     - The strobe's margin after the window closes is smallest at fs, wcs passives, 0 C, 1.26 V (0.42 ns in the first version).
     - minor
     - With the fix of F1 the strobe follows the window's edge, 0.49 to 0.96 ns behind it.
     - R9's path-delay runs (``make review-cases``).
   * - F5
     - The run-time gain was shown on the sequencer alone, where both versions took the same time points.
     - minor
     - Measured on the whole circuit: the calibrate bench at typical takes 96 s with RC stages against about 160 s with delay cells.
     - ``signoff sim`` of ``calibrate`` at typical, one run.
   * - F6
     - The first version lost the comments that give the pause's reasons, and its dummy inverter looked unused.
     - minor
     - The comments are back and the inverter drives the window's RC.
     - None needed.

Cases G1 to G3 were found while the extracted core was judged with the RC sequencer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The co-simulated search logic answers 1 ns after the clock (the default output delay of ngspice's d_cosim), while the replica benches drive its edges 0.2 ns after the clock. In the whole circuit at typical the strobe then rises 0.35 ns before the window closes.
     - minor
     - The clock gate's output now passes a sg13g2_nor2b_1 that waits for the window's edge after the window's first three cells (windowd3), so the strobe starts from that edge whatever the logic's delay (cases S1 to S6). Before that, with the logic's delay set to 0.2 ns, calibrate at typical gave the same code in 11 of 12 samples.
     - Row ``strobe_after_step`` (calibrate, last decision, 12 samples at every corner); ``signoff sim`` of ``calibrate`` without mismatch reads 1.01 ns at typical, 0.75 ns at ff, 0 C, 1.26 V and 1.42 ns at ss, 85 C, 1.14 V.
   * - G2
     - The leak row ran its ramps at code 25, where the ramp ends 27 mV past +V_ref, so the leak did not cancel and the row read 0.60% on the extracted core.
     - minor
     - The ramps run at code 29, next to the trim point at typical, where the search decides. The error follows the ramp's mean voltage by 0.05% a millivolt.
     - Row ``replica_leak`` (0.044%).
   * - G3
     - The comparator decides on the replica's floating nodes, whose common mode drifts by -7 to +43 mV over a window. The step at which the decision flips spreads by 2.3% sigma over 12 samples, against 0.36% from the comparator bench, which drives the comparator from 500 ohm at vcm. The trimmed corner misses 10.6 MHz in 6 of 60 samples.
     - serious
     - Three attempts did not close it (cases H1 to H7 and W1 to W7 review the two schemes that were tried or weighed). The fourth widened pair A's tail to 3.6 um against pair B's 2 um, so that the two pairs' gm match at the decision, where pair A sits half the reference above pair B; the threshold then follows the inputs' common mode by -0.23 to +0.12 mV a millivolt over the corners, against +0.21 to +0.49 before.
     - ``corner_trimmed`` over 12 samples a corner (9.58 to 10.31 MHz with the wider tail, met in the ``.ci/run`` of commit f960861); ``make mismatch`` (24 samples at ss, 85 C and ff, 0 C, none outside); bench ``comparator`` with ``--at vin_cm=-0.03,-0.01,0.01,0.03`` and no mismatch at the five corners.

Cases H1 to H7 review floating the reference pair's gates on capacitors that follow the bank's
common mode (built, simulated and withdrawn). Cases W1 to W7 review a copy of Load 1 behind the
replica's output chopper (not built).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - The reference pair's gates float on the sampled reference. Their capacitance grows when the tail turns on, so the sampled reference shrinks by (C_on - C_off)/(C_c + C_on), estimated at 7 to 15%.
     - fatal
     - The scheme was withdrawn. Measured, the trimmed corner fell by 6.9 to 13.4% depending on the corner, which no reference value can take out.
     - ``calibrate`` at the five corners without mismatch, schematic, with the scheme in place (8.68 to 9.16 MHz).
   * - H2
     - The floating gates also rise with the pair's tail node at the strobe, and the tracking that counts at the decision is 0.52 to 0.65 rather than 0.74.
     - serious
     - Withdrawn with H1.
     - As H1. The flip step still spread by 0.85% sigma against 2.3%, so the tracking worked in part.
   * - H3
     - The sampling gates inject charge in proportion to refp - refn onto 166 fF, about 0.3 to 1% of the ramp and systematic.
     - serious
     - Withdrawn with H1.
     - None, not built.
   * - H4
     - The small sampling gates settle the floating gates slowly at ss, 0 C, 1.14 V with the reference 50 mV low.
     - minor
     - Withdrawn with H1.
     - None, not built.
   * - H5
     - One more unit of fixed capacitance on every node leaves the span at about 3.03 against 3:1.
     - minor
     - Withdrawn with H1.
     - None, not built.
   * - H6
     - Unequal coupling of each floating gate to the two bank nodes in a layout moves the threshold by about 1.9 mV per fF.
     - minor
     - Withdrawn with H1.
     - None, not built.
   * - H7
     - The common-mode term explains about 1.7% of the 2.3% sigma, so a second term may remain.
     - serious
     - None. The scheme of H1 brought the flip step's spread to 0.85% sigma, so most of the spread was the common-mode term.
     - ``long_reference_cm`` over 12 samples at typical with the scheme of H1.
   * - W1
     - A copy of Load 1 behind the output chopper puts about 1 pF on the transconductor's side. Its charge crosses to the other bank node at the swap and carries the load's offset triangle with it, about 1% sigma at typical and 1.8% at the slow corners.
     - serious
     - Not built. A smaller common-mode holder with its own trim would share the error with the remaining drift.
     - None, not built.
   * - W2
     - With the bank held at the load's trip point, a reference whose common mode is off vcm moves the threshold by 0.33 mV a millivolt, about 3% over the supply range if the reference sits on a fixed voltage.
     - serious
     - Not built.
     - None, not built.
   * - W3
     - The load's offset current flows through the preset path and offsets the start of the ramp by 1 to 2 mV sigma.
     - serious
     - Not built.
     - None, not built.
   * - W4
     - The bank lags the transconductor's side through the chopper's resistance by about 1% at typical and 2.5% at ss, 85 C.
     - serious
     - Not built.
     - None, not built.
   * - W5
     - Float time outside the two chopped halves integrates the load's offset and leak in full.
     - serious
     - Not built.
     - None, not built.
   * - W6
     - The copy draws about 73 uA if the replica stays biased after the code is frozen.
     - minor
     - Not built.
     - None, not built.
   * - W7
     - A late reference or a long idle time can leave the first preset unsettled.
     - minor
     - Not built.
     - None, not built.

Cases S1 to S6 review the strobe gated by the window's closing edge, in two versions, each read
before it was simulated by a reader who had only the specification and the change. The first
took the gate's other input from windowa, the logic's output. The second, which was built, takes
it from windowd3 and drops the strobe chain's own copies of the window's first three cells. The
reader ran the sequencer alone, with loads of 20 to 30 fF assumed on its outputs. Case S7 was
found in the runs after the build.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The strobe's lag behind the step's switch-off is not a fixed three cells. With the gate fed from windowa it was 0.8 to 1.4 ns over six corners in the sequencer alone, and the second version as first drawn passed the window's first three cells twice (1.4 to 2.3 ns).
     - minor
     - The gate drives the strobe's RC stages directly, and the comment gives the measured behaviour. A row holds the lag at 0.3 ns or more at every corner over mismatch.
     - Row ``strobe_after_step``.
   * - S2
     - The comparator is still strobed when the choppers swap back at the clock's falling edge (the strobe falls 1.1 to 3.2 ns after chop in the sequencer alone), before and after the change.
     - minor
     - None. The comparator regenerated about 40 ns earlier, and the NAND SR latch behind it holds q until the search reads it at the next rising edge.
     - R5 and R9 threshold searches, which read q 10 ns after the strobe and again just before the next rising clock edge, on a comparator balanced to within the bisection's last step.
   * - S3
     - The search reads cmp about 44 ns after the strobe falls.
     - none
     - None. The StrongARM is followed by a NAND SR latch that holds q while the clock is low.
     - ``calibrate`` at every corner, which takes codes 30, 14, 8, 59 and 39 beside the code table's trim codes.
   * - S4
     - At 45% or 55% clock duty the mid-window swap leaves a tenth of the transconductor's offset ramp, and the later strobe adds about 1 ns of the second half.
     - minor
     - None beyond the chopping. The offset after chopping is held by its own row at 50% duty.
     - ``make duty`` on commit 2faba99: 1.210 mV sigma at 45%, 0.410 mV at 50% and 0.399 mV at 55%, against 1 mV. The 45% case is listed as open. Over 100 samples at 45% it reads 1.03 mV with the 9 um unit and 1.13 mV with the 8.89 um unit.
   * - S5
     - rst_n falling inside the clock gate's setup window can leave a runt on the gate's output.
     - none
     - None. The reset discards the decision, and the second version masks a runt that ends before windowd3 falls.
     - The reader's sequencer runs with the clear 300, 150, 80 and 30 ps before the edge gave no strobe or a full one.
   * - S6
     - If the clock starts high while rst_n is low, the clock gate's latch holds its power-up state and the strobe can sit high until the first falling clock edge, as before the change.
     - minor
     - None. Such a decision is taken on the preset replica and is never read, because the search reads q first in the compare cycle of bit 5.
     - Not simulated.
   * - S7
     - Found after the build. The gated strobe reads the ramp on the step's tail, 0.70 to 0.95 ns after the switch-off at ff, 85 C, where the ramp still rises. The search then aims about 0.4% more capacitance there, and over 24 samples sample 23 trims to 9.34 MHz.
     - serious
     - The bank unit shrunk to 8.89 um and the reference raised to 160 mV, so the aim moves up by 1.6% with the step at ss, 85 C under 3% (cases U1 to U4, Design failures, "Trimmed corner at ff, 85 C over 24 samples with the gated strobe", attempt 2).
     - ``make mismatch`` at ff_85c_1v26 with 24 samples: 9.567 MHz least on commit aea8819 (9.34 MHz before). ``corner_trimmed`` in CI.

Cases U1 to U4 review a smaller bank unit (8.89 um for 9 um, the half unit 6.25 um for 6.33 um,
C0 still 12 units) with the reference raised from 157.5 mV, read before it was simulated by a
reader who had only the specification, the change and the code table of the five corners. The
change as first proposed raised the reference by 2.5%. After case U1 it was built with 160 mV
(+1.6%).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - A 2.5% higher aim pushes the top of ss, 0 C (10.31 MHz in CI's twelve samples) to 10.47 MHz, or to 10.74 MHz when the sample's code also drops by one, over 10.6 MHz.
     - fatal
     - The aim is raised by 1.6%, which centres the lowest figure seen (9.34 MHz at ff, 85 C) and the highest (10.31 MHz at ss, 0 C) in the 9.4 to 10.6 MHz window.
     - ``corner_trimmed`` in CI, and ``make mismatch`` over 24 samples with ss, 0 C added.
   * - U2
     - At ss, 85 C the step at code 7 is 2.98% with the 2.5% aim, and a -3 sigma sample takes code 6, where the step is 3.06%.
     - major
     - The 1.6% aim keeps the nominal step near 2.9%. The row holds the step at the nominal code, as the specification asks. A sample's step at -3 sigma is not a row.
     - Row ``bank_step`` at every corner.
   * - U3
     - At ff, 0 C the nominal code stays near 59, 4 codes from the fast end, and a +3 sigma sample takes code 60 or 61, as before the change.
     - minor
     - None. The headroom row is judged at the nominal code.
     - Row ``trim_headroom_fast``, and the 24-sample codes of ``make mismatch``.
   * - U4
     - The typical trim code was predicted as 29.6. The fit gives 29.4, or 29.0 with the reference's measured pull on the trim point.
     - none
     - None. The start-up bench's ramps run at code 29, still next to the trim point.
     - ``code_table`` at typical.
