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
