Design failures
===============

Each entry gives what failed, why, and what changed. Figures name the run that gave them
and come from the schematic unless they say otherwise.

Unit devices scaled by width moved the trip point
-------------------------------------------------

The first filter netlist scaled each inverter by its width. Node 2 then settled 55 mV below
vcm at typical (plain ngspice operating point of the exploratory biquad), because narrow-width
effects give a 1 um NMOS a different threshold from a 10 um one, so the 10-unit and 1-unit
inverters did not share a trip point. Every transconductor and load is now made of one unit
inverter repeated with ``m``, and all nodes sit within 1 mV of vcm.

Bank too narrow at ss, 85 C
---------------------------

With C0 of 25 units of 109.7 fF the ss, 85 C corner trimmed to code 0 and 10.57 MHz
(``signoff sim ... calibrate --corner ss_85c_1v14``), so it had no trim left. The unit grew to
116.2 fF and C0 fell to 20 units. The same run now ends at code 3 or 4 near 10.3 MHz, and the
ff, 0 C corner still ends at code 58 or 59.

Calibration whole-circuit run too slow
--------------------------------------

The first calibrate run took about 7 minutes at one corner, against 2 minutes allowed. The
time step was capped at 0.5 ns by the ``tran`` line, reltol was 1e-4, the run was 5.5 us, and
every bank bit had its own inverter. The step cap is now 2 ns, reltol 1e-3, the record 4.5 us,
the bank's PMOS halves take complementary lines from the kit inverters that drive the code,
and the delay chains are shorter. The run takes 80 s at typical.

With the extracted core and twelve samples a corner, the same bench ran 65 times in CI, about
160 s each, and a whole ``signoff run`` of the filter's configuration passed 37 minutes. Most
time points fell within 5 ns of the clock edges, in the transitions of the sequencer's
26 delay cells. The long chains were replaced by two RC stages a path (kit buffers, rppd and
cap_cmim, see cases F1 to F6 of the design review). The calibrate bench at typical then took
96 s on the extracted core, and the whole configuration 19.3 minutes on 8 cores, of which the
calibrate runs took 15.8 minutes.

Replica and filter drifted apart over the corners
-------------------------------------------------

After the bank change the trimmed corner spread from 9.87 MHz at ff, 0 C to 10.75 MHz at ss,
85 C. A sweep of the replica ramp and the filter's AC corner against the code at three
corners located three causes:

- The load copy and the Gm_fb dummy sat on the transconductor's side of the output chopper.
  At the mid-window swap that side moves by twice the drop across the chopper switch, and its
  charge (about 1 pF) is dumped into the bank. The error is about 4 R C / T and follows the
  switch resistance over the corners. The load copy and the Gm_fb dummy, which carry no signal
  current, now have their own chopper, and the Gm_2 dummy sits on the bank side.
- The step reached the transconductor's gates through two switches in series. The time that
  the input takes to settle at the swap is lost from the integral (2 tau / T, 1 to 2%). The step
  path now uses four gates in parallel, which do not load the replica node.
- The comparator's input pair (12 um2 of PMOS gate per input) loads only the replica. Node 1
  now carries an idle copy of the comparator.

The remaining spread of the continuous trim point is about +2.3% at ss, 85 C and -1.9% at ff,
0 C around typical, from the same sweep. This is still open, and the replica's leak row
(``startup.ramp_error_pct``, 0.92% against 0.5% at typical) stays on the pending list.

Replica offset left over after chopping
---------------------------------------

The R2 check (``startup`` bench, no step, zero preset, 30 mismatch samples at typical) reads a
ramp sigma of 2.84 mV against 1 mV. The slopes of the two half windows cancel to within about
1 mV in the worst sample. What remains is a jump at the swap: the offset current of the
transconductor and the load copy (up to 4 uA in that sample) drops across the output chopper
switches, and the swap moves that voltage, times the capacitance on the chopped side, into
the bank. A lower switch resistance trades against the switch capacitance that only the
replica carries, which moved the trim over the corners (entry above). This is open, and the
row ``replica_offset`` stays on the pending list with 2.84 mV.

Trim point moved over the corners
---------------------------------

The trim point is the filter's -3 dB corner at the replica's continuous trim code, with ideal
rounding, from the ``code_table`` bench (replica ramp from preset release to strobe, and the
filter's .ac corner, at codes 0, 9, ..., 63). The specification's corner row leaves little room
for it, so we hold it within 1% of typical. All figures below are from the schematic.

- Before any change, with the replica's control pins driven through the IP's own kit cells, it
  was +1.3% at ss, 0 C, +2.8% at ss, 85 C, -1.3% at ff, 0 C and +0.2% at ff, 85 C. An AC bench of
  the replica node against node 1 (10 MHz, integrate state) read 77 to 107 fF more on the
  replica, where a half unit (57 fF) less was intended. The chopper's gates and the load copy
  made up the excess, and it moves the trim by Delta (1/C - 1/C_typical), most where the code
  is lowest.
- Attempt 1: the replica keeps only its transconductor behind the chopper, node 1's other
  capacitance is copied by devices that put no current into the bank, both filter nodes carry
  copies of the replica's switch gates, and the step is off around the swap. The replica node
  then reads 61 to 66 fF below node 1 at the three corners checked, as intended. The trim point
  became +0.85%, +1.28%, -0.54% and +0.06%.
- The rest is the filter's Q. At the trim codes, f3dB over f0 (phase of -90 degrees) reads 1.010
  at typical, 1.038 at ss, 85 C and 0.993 at ff, 0 C. One transconductor lags by 18.3 mrad at
  10 MHz at typical, 25.8 mrad at ss, 85 C and 14.0 mrad at ff, 0 C (its transcapacitance delay,
  which grows as gm falls), and only the bits that are on gave phase lead, through their
  switches. The lead was therefore smallest at the slow corners' low codes.
- Attempt 2: every bank capacitor sits behind 0.28 um NMOS fingers, one a unit, so the whole
  bank gives a lead of about omega x 0.3 ns at every code, and the triode resistance follows the
  transconductors' delay over temperature and supply (half of its process shift). The trim
  point became +0.19%, +0.19%, 0.00% and +0.31% against typical on the schematic, and +0.15%,
  +0.06%, -0.04% and +0.15% on the extracted core (``code_table``, after the bank resizing
  below). The row is met, so no third attempt was needed.

Bank span lost on the first drawn core
--------------------------------------

The first drawn core routed each bit's bottom plates on Metal4 tracks under other units'
plates to switches at the array's edge. The extracted bottom-plate nets carried about 14 fF
per 116 fF unit (bp5a 444 fF for 32 units), so an off bit still added about 11% of a unit. The
span at the node fell to 2.15 at ff, 0 C, and ss, 85 C trimmed below code 0. Node 1 and the
replica bank also coupled through about 300 fF a side, so a filter input during calibration
would have moved the ramp.

The core was redrawn with a finger beside every unit, Metal5 straps between units of one bit
and the banks of node 1 and of the replica in point-mirrored quarters. The bit plates now carry
4 to 9 fF a unit (5 fF on average), and node 1 and the replica couple by under 7 fF. The
remaining parasitic on node 1 is still 15 to 19 units, so C0 fell to 12 units and the unit grew
to 9 um (about 123 fF). On the extracted core the span is 3.10 to 3.40, and the bank step at
ss, 85 C is 3.02% with a 160 mV reference, so the reference was set to 157.5 mV, which also
brings typical near 10 MHz.

Replica leak check read the reference node
------------------------------------------

The leak row compares the replica's ramp with g V_step T / C from an AC run of the same
netlist. The AC run held the preset closed with a 1 Mohm reference source, so the reference's
node (the comparator's reference pair) was added to the replica node, and the prediction read
0.75 to 1.5% low. With the preset open in the AC run, the row reads 0.065% at typical.

The offset part of the start-up bench later moved to its own bench, and the AC run lost the
zero step that the offset part had set before it. With 50 mV of step in its operating point
the open integrator sat at a rail, and the row read 56.8% at typical on the extracted core
(whole ``signoff run`` of the filter's configuration) and 59.1% on the schematic. The bench
now sets the step and the reference to zero before the AC run. It then read 0.60% at typical
on the extracted core with the ramps at code 25. The ramp ends 27 mV past +V_ref there, so the
leak does not cancel, and a preset moved to -340 mV showed the error following the ramp's mean
voltage by 0.05% a millivolt. The search decides where the ramp ends at +V_ref, so the bench now
runs its ramps at code 29, next to the trim point at typical, where the row reads 0.044%
(``signoff sim`` of ``startup`` at typical).

Trimmed corner over mismatch on the extracted core
---------------------------------------------------

With the extracted core, twelve samples a corner and the RC sequencer, the trimmed corner
spread from 9.70 to 11.21 MHz, and six of the sixty samples lay above 10.6 MHz: two at
ss, 0 C (10.88 and 11.21 MHz) and four at ss, 85 C (10.60 to 10.98 MHz). Typical spread from
9.75 to 10.57 MHz and both fast corners stayed inside 9.70 to 10.38 MHz (whole ``signoff run``
of the filter's configuration). The delay cells gave the same codes at typical in all twelve
samples, so the sequencer change is not the cause. Setting the search logic's output delay
to 0.2 ns, as the benches drive it, left the codes as they were (calibrate at typical, twelve
samples).

Runs of the replica and comparator alone at typical and code 27, twelve samples each, split
the spread:

- The replica's trim point from its ramps alone (``long_trim_point``) spread by 0.12 codes
  sigma, about 0.15% of the capacitance.
- The step at which the comparator's decision flips (``long_reference_cm``) spread from
  46.4 to 50.3 mV, 2.3% sigma, against 0.36% that the comparator bench's offset (1.13 mV sigma
  over 315 mV) predicts.
- The replica's common mode at the strobe drifted by -7 to +43 mV from vcm (18.6 mV mean,
  15.8 mV sigma) over one window, because nothing holds it while the integrator runs.

So the spread comes from the comparator deciding on the replica's floating nodes, most likely
the drifting common mode turned into a differential error by the comparator's mismatch,
which the comparator bench cannot show because it drives the inputs from 500 ohm at vcm.
Sample numbers of different benches do not draw the same devices, so the runs can only be
compared as spreads. Attempts 1 and 2 of the previous entry aimed at the row's systematic
part.

The comparator bench with the inputs' common mode moved against the reference's showed the
mechanism. With the input pair's common mode 20 mV above or below the reference pair's, the
threshold moved by +6.9 and -6.0 mV at typical (0.33 mV a millivolt, ``signoff sim`` of a copy
of the comparator bench on the schematic). Each pair's gain follows its own common mode, because
its clocked tail runs in triode with about 150 mV across it.

- Attempt 3: the reference pair's gates were sampled from refp and refn during the preset
  (0.5/0.5 um gates) and then floated, each coupled to both bank nodes through two half-unit
  capacitors, so that they follow the bank's common mode but not its ramp. The filter nodes
  carried the same capacitors to ground. The flip step of ``long_reference_cm`` at typical
  spread by 0.85% sigma (43.7 to 45.1 mV, 11 of 12 samples, one stopped on a time step)
  against 2.3% before, and calibrate at typical spread by 1.1% sigma over 12 samples. The
  trimmed corner fell to 8.91 MHz at typical, 8.68 at ss, 0 C, 8.89 at ss, 85 C, 9.16 at
  ff, 0 C and 9.10 MHz at ff, 85 C (calibrate without mismatch, schematic). The reference
  pair's gate capacitance grows when its tail turns on, and the floating gates keep their
  charge, so the sampled reference shrinks by 7 to 13% depending on the corner. No reference
  value can take out a spread of that size, and the change was withdrawn. Review case H1
  predicted it.

After three attempts the row stayed on the pending list with the figure of the design as it
stood (9.70 to 11.21 MHz over 12 samples a corner on the extracted core), until every part of
the specification was built. A copy of Load 1
behind the output chopper was reviewed as the next step (cases W1 to W7) and not built,
because the load's own capacitance behind the chopper carries its offset across the swap
(about 1% sigma at typical, more at the slow corners).

- Attempt 4, with the rest of the specification built: the comparator's two pairs are each
  balanced at the decision, but pair A (inp and refp) then sits half the reference, about
  78 mV, above pair B (inn and refn). Each tail is a switch in triode, so pair A ran at less
  current, and the pairs' gm differed by enough that a common-mode move of the inputs, which
  both pairs see as a differential input of the same sign, no longer cancelled. The bench
  ``comparator`` gained a parameter ``vin_cm`` that moves the inputs' common mode against the
  reference's (zero in the row). Without mismatch, with vin_cm at -10 and +10 mV, the
  threshold moved by 0.32, 0.49, 0.38, 0.24 and 0.21 mV a millivolt at typical, ss, 0 C,
  ss, 85 C, ff, 0 C and ff, 85 C with both tails 2 um wide; with pair A's tail at 3.2 um by
  -0.01, 0.19, 0.06, -0.09 and -0.14, at 3.6 um by -0.09, 0.12, -0.01, -0.17 and -0.23,
  and at 4 um by -0.16, 0.07, -0.08, -0.25 and -0.30
  (``signoff sim ... comparator --samples 0 --at vin_cm=...``, schematic). At zero common
  mode the threshold stays at 0.01 mV. With 3.2 um the trimmed corner over the row's 12
  samples spread from 9.62 to 10.60 MHz at the slow corners (10.5988 MHz at ss, 0 C, sample
  10, which read 11.21 MHz before) and from 9.59 to 10.00 MHz at typical and the fast
  corners. With 3.6 um it spread from 9.62 to 10.31 MHz at the slow corners and from 9.58 to
  9.84 MHz at the others (``signoff sim signoff/essquad.toml calibrate --samples 12``, the
  extracted core), and pair A's tail is now 3.6 um. With the change the nominal
  trimmed corners fell by 1.4 to 3.4% (to 9.63, 9.77, 9.67, 9.66 and 9.63 MHz at codes 30,
  14, 8, 59 and 39), which puts the common-mode term's systematic part at about that size, and
  the fast end's headroom at ff, 0 C is 4 codes, the row's least. The comparator's offset
  over its 30 samples grew from 1.13 to 1.25 mV sigma. The ``.ci/run`` of commit f960861 on a
  clean clone read the same 9.58 to 10.31 MHz over the sixty samples, and the row is met.

Model's IM3 read 13 dB better than the transistors
--------------------------------------------------

The first fitted model gave -76.0 dBc of IM3 at typical (bench ``model``, ``signoff sim
signoff/essquad.toml model --corner tt_27c_1v20``), where the transistors give -62.8 dBc at
the same code and tones (``essquad_fixed`` at code 28, 0.5 ns step, reltol 1e-4, schematic
with the extracted core). The same transistors give -63.3 dBc with the tones at 200 and
220 kHz, and a DC sweep of their transfer has a cubic of -0.33 /V^2 over +-0.1 V, so the
distortion is static. The model's DC transfer had -0.015 /V^2. At DC the filter's output is
set by Gm_in against Gm_fb, which are the same cell and cancel, so what remains comes from
node 1, whose voltage is 1.46 times the output. Two terms were missing there:

- the gm cells' output conductance grows with the square of their input (each side's current
  does), 7.9 /V^2 at typical, which the one-dimensional output sweep could not see, and
- Load 1's differential cubic. The self and cross halves were fitted from one-sided sweeps,
  each with its own drain held, and their cubics predicted 9.7 uA/V^3 against 34.4 uA/V^3
  with both sides swept apart, because a cross half's current also follows its own drain.

The block bench now sweeps the output at nine input levels and sweeps each load in common
and in differential mode, and the model's loads are a common-mode law and a differential
cubic. The model then reads -63.3 dBc at typical (same bench and command), and a DC sweep of
the view with that card (plain ngspice) has a cubic of -0.35 /V^2 against the transistors'
-0.33 /V^2.

That model was cubic, and at larger tones it fell behind: at 400 mVpp a tone it read
-39.3 dBc against the transistors' -26.4 dBc, and it put the -35 dBc level at 516 mVpp a tone
against the transistors' 293 mVpp (``make model-runs`` at typical; the transistors from the
im3 bench with ``--at tone``). A first fifth-power fit took every term from a degree-7 fit out
to +-0.45 V, as far as node 1 swings; the small-signal cubic then moved, and the model read
-67.2 dBc at 100 mVpp a tone against -62.7 dBc. The terms up to the cubic now come from the
narrow fits as before, and a fifth-power term (the fourth for the output conductance's change
with the input) is fitted to what they leave over the wide range. The model then reads
-61.6, -45.7, -35.7 and -29.3 dBc at 100, 200, 300 and 400 mVpp a tone against the
transistors' -62.7, -47.3, -34.2 and -26.4 dBc, and puts the -35 dBc level at 309 mVpp
(``make model-runs CORNERS=tt_27c_1v20 MODEL_ONLY=1``, compared with the transistors' run
above).

Threshold searches stopped on time steps of 1e-21 s
---------------------------------------------------

The bench ``long_reference_cm`` finds the step at which the comparator's second decision flips
by sixteen transient runs, and the review cases R5 and R9 run it at ss, 0 C, 1.14 V and
ff, 85 C, 1.26 V. Some of those runs stopped 2.3 ns after the preset release with a time step
of 1.25e-21 s on the inner node of the sequencer's preset buffer (xseq.xbpre.net1): two of six
R5 searches and the R9 baseline at ss, 0 C, each at a different step amplitude, so a search
left no figure. The failing trial of the R9 baseline (a 49.375 mV step at ss, 0 C, code 14)
stopped the same way on its own in plain ngspice, with the header's gear integration and
reltol of 1e-3. It ran through with trapezoidal integration, with reltol at 1e-4, or with the
time step capped at 0.5 ns. The bench now caps the step at 0.5 ns, which doubles its run time
and leaves the header that every other bench uses unchanged.

Once the strobe was gated by the window's edge, the start-up bench at typical stopped the same
way, 52.6 ns into the supply ramp and on the same node, in the ``.ci/run`` of commit 37b87ad.
Its run with the same 0.5 ns cap runs through at the five corners (``signoff sim
signoff/essquad.toml startup``, 37 s on 5 cores), and the start-up bench now carries the cap
too. Its rows then read 0.058% for the first ramp, 0.117% for the leak and 319.2 mV for the
ramp's direction at typical, against 0.025%, 0.046% and 319.4 mV before the strobe change.
Both changes moved the point at which the ramp is read, so the two causes were not separated.

After the bank unit changed (commit aea8819), code 3 of the ss_85c_1v14 code table stopped the
same way at 353.5 ns, at the chopper's swap back, in the first stage of ``make tail``. The
cap now sits once in the shared replica sequence (``step_cap``), and every transient of that
sequence uses it, the code table and the offset bench of CI included. With reltol 1e-4 and the
cap, the R5 search at ss, 0 C with -50 mV of reference common mode still stopped on its tenth
trial, at 202.3 ns on the same node with a step of 6.25e-22 s. Plain ngspice of that run's
deck ran all sixteen trials with ``rshunt=1e12`` added to the bench's options, and also passed
that trial with the cap at 0.2 ns. The threshold bench now carries rshunt.

Threshold search read the solver's tolerance
--------------------------------------------

Review case R9 holds the step at which the comparator's second decision flips to within
0.05% when two extra buffers go into a path of the sequencer. The window path read 0.137% at
ss, 0 C and -0.140% at ff, 85 C with the header's reltol of 1e-3. Plain ngspice of the
bench's baseline and window decks at ff_85c_1v26, code 39 (netlist of commit aea8819, one
run each) gave:

=======  =====================  ===================  ==========
reltol   Baseline flip (mV)     Window flip (mV)     Move (%)
=======  =====================  ===================  ==========
1e-3     49.4855                49.5306              -0.091
1e-4     49.5319                49.5282              +0.007
1e-5     49.5429                49.5392              +0.007
=======  =====================  ===================  ==========

The baseline alone moved by 0.094% from 1e-3 to 1e-4 and by 0.022% from 1e-4 to 1e-5, so
at 1e-3 the search read the solver's error, not the path. The threshold bench now sets
reltol 1e-4 in its own deck with ``.option``, which comes after the header's and overrides it.
An ``option`` command in the control block did not take effect (that run gave the 1e-3 figure
to the last digit), and why was not looked into. The same bench serves R5.

Trimmed corner at ff, 85 C over 24 samples with the gated strobe
-----------------------------------------------------------------

After the comparator's strobe was gated by the window's closing edge, ``make mismatch`` over
24 samples at ff_85c_1v26 put sample 23 at code 41 and 9.34 MHz, below 9.4 MHz. CI's twelve
samples there read 9.44 to 9.72 MHz (``.ci/run`` of commit 649ed3b), against 9.59 to
9.84 MHz before the gate. With the clock-timed strobe of commit 3c3d51c the same 24 samples
held 9.47 to 9.93 MHz, and seven of them took one code less than with the gate.

The gated strobe reads the ramp 0.70 to 0.95 ns after the step's switch-off at ff_85c_1v26
(row ``strobe_after_step``). The ramp still rises there, by about 1.4 mV in the first
nanosecond, 0.45% of its swing of about 310 mV (Verification outside CI, "Review cases R5, R8
and R9"), so the search aims at a capacitance about 0.4% larger, as the seven samples that
moved by one code of 1.4% show. The clock-timed strobe read
the ramp earlier. In the sequencer alone with the logic's 1 ns delay it came 0.005 ns before
the switch-off at ff, 85 C, 1.14 V and 0.75 ns before it at ff, 0 C, 1.26 V, both with bcs
passives (reader's run, Design review, cases S1 to S6), so the old aim left out part of the
step's tail. The nominal
codes stayed the same at every corner.

- Attempt 1: the reference raised by 0.6%, to 158.45 mV, to aim the ramp back with some margin. The code table
  at ss_85c_1v14 then trims at code 7.96, where the step to the next code is 3.016% against
  the bank-step row's 3% (``signoff sim signoff/essquad.toml code_table --corner
  ss_85c_1v14`` with the changed reference). The slow corner leaves room for about 0.5%, which
  would move a sample at ff_85c_1v26 by one code only where it sits within a third of a code
  of the boundary, so the reference stays at 157.5 mV.

- Attempt 2: the bank unit shrunk from 9 to 8.89 um (the half unit from 6.33 to 6.25 um, C0
  still 12 units) and the reference raised by 1.6%, to 160 mV (commit aea8819, Design review,
  cases U1 to U4). The smaller unit moves the slow corner's trim point up by about a third of a
  code, so the step there stays under 3% with the higher aim. The code table then trims at
  9.88 to 9.92 MHz at the five corners, the step at ss_85c_1v14 is 2.904% and the span at
  ff_0c_1v26 is 3.072. ``make mismatch CORNERS=ss_85c_1v14,ff_0c_1v26,ff_85c_1v26,ss_0c_1v14
  SAMPLES=24 JOBS=8`` (23.3 minutes on 8 cores beside other runs) puts every sample within
  9.57 to 10.48 MHz, with 9.567 MHz least at ff_85c_1v26 and 10.48 MHz greatest at ss_0c_1v14.

The 24-sample case at ff_85c_1v26 is met with attempt 2 and left the pending list. The same
change lifts the +3 sigma trim point at ss_85c_1v14 from 9.37 to 9.53 MHz (``make tail
CODE_STEP=3 JOBS=8`` on commit 9b5996b, 70.2 minutes beside other runs), which had missed
9.4 MHz with the 9 um unit, so that case left the list too.


Replica offset at 45% clock duty
--------------------------------

``make duty`` on commit 2faba99 reads the replica's offset after chopping at 1.21 mV sigma
with the clock at 45% duty, over the row's 30 samples at typical, against the row's 1 mV
(0.41 mV at 50%, 0.40 mV at 55%). The same run on commit f960861 had read 0.906 mV at 45%.
Copies of the bench at 45% on commit a120d0d read 1.20 mV with no step cap, 1.21 mV with a
0.2 ns cap and 1.21 mV with reltol 1e-4, so the solver plays no part. Commit 649ed3b (the
gated strobe with the 9 um unit) read 0.938 mV over the same 30 samples. Over 100 samples at
45% (``signoff sim verify/long.toml replica_offset --samples 100 --at duty=0.45``) commit
649ed3b reads 1.03 mV and commit a120d0d 1.13 mV. The extracted core lists its devices in
another order with the smaller unit, so a sample draws other values for each device, and 30
samples give the sigma to about 13%. The 45% case therefore missed the row before the unit
changed too, and only the first 30 samples had hidden it.

The swap at the clock's falling edge leaves 10% of the unchopped offset ramp at 45% or 55%,
which does not explain why 45% spreads three times as much as 55%. No fix has been tried yet,
and the case is listed as open.


Calibration stopped at the logic's edges on time steps of 2.5e-21 s
-------------------------------------------------------------------

``signoff sim signoff/essquad.toml calibrate --corner ff_85c_1v26 --samples 24 --seed 101``
left sample 9 (seed 1010009) without a figure. It stopped at 1.55112 us with a time step of
2.5e-21 s and "cause unrecorded", in the middle of the search, and plain ngspice of its deck
stopped the same way. The time lies 1.12 ns after the clock edge at which the search passes
from preset to integrate, where the co-simulated logic's preset, window and strobe_ena start
their 100 ps ramps (the buffered clock crosses mid-supply 0.11 ns after the source's edge,
then come the bridge's 10 ps and d_cosim's default 1 ns).
With ``set ngdebug`` ngspice reported every node as NaN. A wrapper around the PSP model's
evaluation, loaded into plain ngspice outside the project, showed the chain:

- The first step after the ramps' start was 74 ps long, so strobe_ena rose by 0.93 V in one
  step into the strobe's clock gate (sg13g2_lgcp_1) while the clock was high. Newton drove
  the gate's latch stack node net2 from 0.65 V to -1.8 V, then to -32 V, then to NaN.
- ngspice cut the step by 8 again and again, down to 2.5e-21 s, but every retry evaluated the
  PSP devices at that NaN iterate, so none could converge. A source's corner shortens the
  first step after it to a tenth of the gap to the next corner, and the bridges' edges did
  not shorten it.

A shunt of 1 Tohm on net2 or on net7 (the latch's other stack node) alone let the same run go
on, and shunts on other nodes did not. ``rshunt=1e12`` on every node passed sample 9 as
well, but the nominal run at ff_85c_1v26 then stopped the same way at 1.85112 us, and
``rshunt=1e10`` stopped sample 9 at 1.25112 us. Every stop lay 1.12 ns after a preset to
integrate edge. reltol 1e-4, step caps of 1 and 0.5 ns, trapezoidal integration and a
``cshunt`` of 0.1 fF let both cases through too, but only by moving the steps, and none of
them bounds the step across the edges.

The calibrate bench now carries four pulse sources whose corners fall every 20 ps from 1.00
to 1.30 ns after each clock edge, so the solver crosses the logic's edges in steps of 20 ps
at most. The logic's edges start 1.12 ns (ff) to 1.16 ns (ss) after the clock edge. Sample
9, and the nominal run with ``rshunt=1e12`` and sample 9 with ``rshunt=1e10`` over their first
2 us, then ran through. Corners every 10 ps did too, at 51% more run time against 21%.
Without mismatch the figures stayed within the solver's noise:

============  ===================  ===================  =======================
Corner        fc_mhz before/after  strobe_lead_ns       fc_mhz, cap 1.9 ns
============  ===================  ===================  =======================
tt_27c_1v20   9.8215 / 9.8214      1.006 / 1.003        9.8191
ff_85c_1v26   9.8221 / 9.8221      0.876 / 0.877        9.8196
============  ===================  ===================  =======================

The codes (30 and 39), the untrimmed corners, the cycle count and the supply current did not
move. The last column is the deck before the change with its step cap moved from 2 to 1.9 ns,
as a measure of the solver's noise. One calibration at typical took 94 s against 77 s before
(plain ngspice, both decks side by side, 10,043 time points against 7,252). The same 24-sample
run with the change gave a figure for every sample, 9.627 to 9.966 MHz at codes 38 to 40,
sample 9 at code 39 and 9.798 MHz (21.4 minutes with ``-j 2``). The benches' own devices sit
after the device under test, so these samples draw the same values for the IP's devices as
the run that stopped.
