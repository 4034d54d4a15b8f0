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
     - ``startup`` bench, row ``replica_leak`` at typical (0.92% against 0.5%, pending); ``calibrate`` at every corner.
   * - R2
     - Replica offset of about 1.2 mV sigma moves the corner by 2.4% per sigma.
     - fatal
     - Chop at mid-window. The step polarity and the outputs of the transconductor, and separately of the load copy and Gm_fb dummy, swap on the falling clock edge.
     - ``startup`` bench, row ``replica_offset`` over 30 samples (2.84 mV sigma against 1 mV, pending). ``corner_trimmed`` over 6 mismatch samples at every corner.
   * - R3
     - A half unit on the replica's side makes the search truncate by up to 1.5 LSB.
     - fatal
     - The filter banks carry the half unit and the replica's banks short it, so a kept bit means C(code) - Cu/2 < C_target.
     - Logic bench sweeping the target in 1/16 LSB: pending. ``calibrate`` at ss, 0 C and ss, 85 C.
   * - R4
     - The inverting transconductor with a straight step ramps the wrong way and the code sticks at 000000.
     - fatal
     - The step goes in crossed while chop is low, and the comparator's q is high when the ramp passed the reference.
     - ``startup`` bench, row ``replica_direction`` (+318 mV at typical); ``calibrate`` at typical ends at code 27.
   * - R5
     - Mid-supply switches without overdrive at ss, 0 C, and a reference centred at mid-supply drives current through the preset switches.
     - serious
     - The IP exports vcm, the step and reference are centred on it, and the preset, chopper and step switches use L = 0.5 um. The comparator has PMOS input pairs.
     - Reference common-mode shift of 50 mV at ss, 0 C and ff, 85 C: pending. ``calibrate`` at ss, 0 C.
   * - R6
     - DC gain falls to -1.2 dB at ff, 85 C with 20 units of output conductance on node 1.
     - serious
     - Load 1 carries a cross-coupled trim inverter (0.36 um and 1.08 um at L = 2 um).
     - ``dc_gain`` at every corner.
   * - R7
     - Off-capacitor coupling leaves the bank below 3:1.
     - serious
     - 63 Cu = 3.15 C0, bottom-plate and switch parasitics estimated in the bank cell.
     - ``bank`` at every corner (3.89 at typical); the extracted core once drawn (pending).
   * - R8
     - A comparator sized for 2.0 mV sigma fails the 30-sample row half of the time.
     - serious
     - Both input pairs sized for 1.6 mV sigma or less.
     - ``comparator`` with 30 samples; 300-sample run outside CI: pending.
   * - R9
     - The strobe and the preset release race the window's edges.
     - minor
     - The window is one control's time between two rising edges. The preset releases first, the window opens two kit delay cells later, and the strobe passes a clock-gate cell and five delay cells.
     - Threshold shift with two extra kit buffers in each path: pending.
   * - S1
     - With out+/out- on one pair and ref+/ref- on the other, each pair carries 157 mV at the decision and the offset grows, which a bench at zero reference misses.
     - serious
     - Pair A has inp and refp, pair B inn and refn, each with its own tail, so both balance at the decision.
     - ``comparator`` measures the offset with the reference at 157 mV.
   * - S2
     - The corner budget counts the replica's mismatch but not Gm_fb, Gm_2, Load 1 and Load 2.
     - serious
     - The unit is 2 um long (2 um2 NMOS, 6 um2 PMOS), which keeps each five-unit transconductor near 0.4% of gm at 3 sigma by the kit's coefficients.
     - ``corner_trimmed`` over 6 samples; a longer mismatch run is pending.
   * - S3
     - A reference that ignores node 2's output conductance centres the corner low.
     - serious
     - V_ref/2 = 152 mV was taken from the replica ramp and the filter's AC corner at typical, which include node 2's output conductance and every parasitic.
     - ``calibrate`` at typical (10.07 MHz).
