Verification outside CI
=======================

CI judges every row at the five locked corners with twelve mismatch samples a corner. The runs
below go further, as make targets that write their tables to ``build/verify/``. All of them
simulate the filter with the extracted gm_core (Magic extraction with coupling capacitance,
parallel devices merged) and the other cells from their schematics. The figures here were
copied from those tables. The bank unit shrank from 9 to 8.89 um and the reference rose from
157.5 to 160 mV in commit aea8819. The 24-sample calibration, the 3 sigma budget, the crossings,
the review cases R5 and R9 and the every-code sweep were run again after that change. The
split of the spread, R8 and the clock-duty runs were made before it, with the 9 um unit. The
comparator's pair A has a 3.6 um tail and its strobe is gated by the window's closing edge
(Design review, cases S1 to S7) in every run after commit 37b87ad.

Calibration over 24 samples
---------------------------

``make mismatch`` runs the whole-circuit calibrate bench over 24 fixed-seed samples at
ss_85c_1v14 and ff_0c_1v26. We add ff_85c_1v26 and ss_0c_1v14, where CI's twelve samples put
the lowest and the highest trimmed corners. With the bank unit at 8.89 um and the reference at
160 mV (commit aea8819), ``make mismatch CORNERS=ss_85c_1v14,ff_0c_1v26,ff_85c_1v26,ss_0c_1v14
SAMPLES=24 JOBS=8`` took 23.3 minutes on 8 cores beside other runs:

=============  =======  ==========  ===========  ===========  ==============  ========  =======================
Corner         Samples  Mean (MHz)  Sigma (MHz)  Least (MHz)  Greatest (MHz)  Codes     Outside 9.4 to 10.6 MHz
=============  =======  ==========  ===========  ===========  ==============  ========  =======================
ss_85c_1v14    24       9.944       0.149        9.764        10.26           7 to 8    0
ff_0c_1v26     24       9.849       0.076        9.684        9.976           58 to 61  0
ff_85c_1v26    24       9.822       0.110        9.567        10.10           37 to 41  0
ss_0c_1v14     24       10.09       0.210        9.839        10.48           12 to 14  0
=============  =======  ==========  ===========  ===========  ==============  ========  =======================

Every sample holds 9.4 to 10.6 MHz. The nominal runs take codes 8, 59, 39 and 14. At
ss_0c_1v14 the samples spread over three codes and sit highest, 1.1% under the upper limit.

Before the change, with the 9 um unit and 157.5 mV (commit 649ed3b, 13.9 minutes), the same
run read 9.62 to 9.99 MHz at ss_85c_1v14, 9.56 to 9.90 MHz at ff_0c_1v26 and 9.34 to
9.93 MHz at ff_85c_1v26, where sample 23 took code 41 and fell outside (Design failures,
"Trimmed corner at ff, 85 C over 24 samples with the gated strobe"). With both comparator
tails at 2 um (15.5 minutes) ss_85c_1v14 had spread over codes 4 to 8 and five samples lay
above 10.6 MHz, up to 10.98 MHz, because the comparator then decided on the replica's
floating common mode (see below).

Where the spread comes from
---------------------------

Three runs at typical and code 27, twelve samples each, split the trim point's spread
(``signoff sim`` of the long benches):

- The replica's trim point from its ramps alone (``long_trim_point``) spreads by 0.12 codes
  sigma, about 0.15% of the capacitance.
- The step at which the comparator's second decision flips in the replica's own sequence
  (``long_reference_cm``) spreads from 46.4 to 50.3 mV, 2.3% sigma.
- The comparator bench, which drives the comparator from 500 ohm at vcm, gives 1.13 mV sigma
  over 30 samples, 0.36% of the 315 mV ramp.

The replica's common mode at the strobe sits -7 to +43 mV from vcm over the same samples,
because nothing holds it during the window. The comparator deciding on these floating nodes
is the largest term, and the comparator bench does not show it. Sample numbers of different
benches do not draw the same devices, so the runs are compared as spreads only.

Trim point at 3 sigma
---------------------

``make tail`` runs 200 samples at ss_85c_1v14 and ff_0c_1v26 of the replica's trim point from
its ramps alone (``long_trim_point``), of the comparator bench, and of an .ac Monte Carlo of
the filter at the nominal code, and maps the three spreads, added in quadrature, through a
code table of every third code. With the 8.89 um unit and the 160 mV reference (commit
9b5996b), ``make tail CODE_STEP=3 JOBS=8`` took 70.2 minutes on 8 cores beside other runs:

===========  =========================  ============  ============  ==================
Corner       Quantity                   Mean          Sigma         Least to greatest
===========  =========================  ============  ============  ==================
ss_85c_1v14  replica trim code          8.224         0.113         7.965 to 8.523
ss_85c_1v14  comparator offset (mV)     -0.02         1.45          -3.99 to 4.19
ss_85c_1v14  filter at code 8 (MHz)     9.799         0.062         9.58 to 9.95
ff_0c_1v26   replica trim code          59.16         0.239         58.51 to 59.92
ff_0c_1v26   comparator offset (mV)     0.00          1.66          -5.12 to 4.65
ff_0c_1v26   filter at code 59 (MHz)    9.845         0.056         9.66 to 9.99
===========  =========================  ============  ============  ==================

==========================  =============  =============
Figure                      ss_85c_1v14    ff_0c_1v26
==========================  =============  =============
Nominal trim code (table)   8.21           59.13
Combined sigma of C         0.83%          0.81%
Code and fc at +3 sigma     9, 9.53 MHz    61, 9.63 MHz
Code and fc at nominal      8, 9.80 MHz    59, 9.84 MHz
Code and fc at -3 sigma     7, 10.09 MHz   56, 10.17 MHz
Against 9.4 to 10.6 MHz     met            met
==========================  =============  =============

The search keeps the floor of the continuous trim code. Both corners hold at 3 sigma. With the
9 um unit and 157.5 mV the slow corner had taken code 9 at +3 sigma too, but at 9.37 MHz,
because the aim sat 2.5% lower. The budget's parts (the replica's ramps, the comparator with
its inputs at vcm, the filter) do not carry the comparator's common-mode term on the
replica's floating nodes, which the 3.6 um tail of pair A removed (see above).

Crossings
---------

``make crossings`` runs the short benches (comparator, bank, common-mode loop, DC gain,
start-up, code table and calibrate) once at the pairings that the locked corners do not
reach: ss with 0 C and 1.26 V, ff with 85 C and 1.14 V, and slow transistors at 85 C and
1.14 V with bcs passives against fast transistors at 0 C and 1.26 V with wcs passives
(nominal devices). The start-up bench then runs once more at the code that each crossing
calibrated to. With the 8.89 um unit and the 160 mV reference (commit 88628be), ``make
crossings JOBS=4`` took 3.4 minutes on 8 cores beside other runs:

==================  ======  ========  ==========  ===========  ==========  ===========  =====
Corner              Code    fc (MHz)  Untrimmed   Step (%)     Span        DC gain      CM
                                      (MHz)                                (dB)         margin
==================  ======  ========  ==========  ===========  ==========  ===========  =====
ss_0c_1v26          26      9.88      8.77        1.92         3.36        +0.06        15.1
ff_85c_1v14         30      9.80      9.38        1.72         3.09        -0.09        15.2
ss_85c_1v14 bcs     12      10.04     6.69        2.42         3.14        -0.00        15.2
ff_0c_1v26 wcs      46      9.79      12.05       1.35         3.30        -0.02        15.2
==================  ======  ========  ==========  ===========  ==========  ===========  =====

Every block works at every crossing, and every row specified at every corner is met there.
The start-up bench's own code 29 lies far from the codes that the passive crossings trim to
(12 and 46), and there its ramp ends at 237.0 mV at ss with bcs passives and the leak does
not cancel (2.56% at ss with bcs passives, 2.28% at ff with wcs passives). At each crossing's
calibrated code the leak reads 0.07 to 0.18% and the ramp 318.5 to 326.0 mV, inside the
typical corner's 0.5% and 250 mV. The supply current, specified at typical, reads 1.74 mA
at ff, 0 C, 1.26 V with wcs passives against 1.7 mA, as it does at the locked ff_0c_1v26
corner, and stays listed.

Review cases R5, R8 and R9
--------------------------

The threshold bench (``long_reference_cm``) finds the step at which the comparator's second
decision flips at the code that the search keeps, by bisection over sixteen trials, with
reltol 1e-4 in its own deck (Design failures, "Threshold search read the solver's tolerance").
Each trial also reads the decision again 10 ns before the next rising clock edge, after the
choppers have swapped back. ``make review-cases PARTS=r5,r9 JOBS=8`` on commit 9b5996b took
62.6 minutes on 8 cores beside other runs. Its R5 search at ss, 0 C with -50 mV stopped on a
time step, so the bench got ``rshunt`` and ``make review-cases PARTS=r5 CORNERS=ss_0c_1v14
JOBS=3`` on commit 811f463 (11.0 minutes) gave that corner's three rows:

===========  ====  =================  =====================  ===========  ==================  ==========
Corner       Code  Reference CM (mV)  Step at the flip (mV)  C shift (%)  Late reads changed  Under 0.1%
===========  ====  =================  =====================  ===========  ==================  ==========
ss_0c_1v14   14    -50                49.48                  +0.71        0                   missed
ss_0c_1v14   14    0                  49.84                  0            0                   met
ss_0c_1v14   14    +50                49.90                  -0.12        0                   missed
ff_85c_1v26  38    -50                48.42                  +0.86        0                   missed
ff_85c_1v26  38    0                  48.84                  0            0                   met
ff_85c_1v26  38    +50                49.25                  -0.84        0                   missed
===========  ====  =================  =====================  ===========  ==================  ==========

R5 stays open: the reference must sit on vcm, as the datasheet asks. At ff, 85 C the move is
nearly linear in the common mode, about 0.17% of C for every 10 mV. With R9, two extra
sg13g2_buf_1 go in turn into the strobe, preset and window paths of a copy of the sequencer:

===========  ======  =====================  ==========  ===========
Corner       Path    Step at the flip (mV)  C move (%)  Under 0.05%
===========  ======  =====================  ==========  ===========
ss_0c_1v14   none    49.832                 0
ss_0c_1v14   strobe  49.836                 -0.007      met
ss_0c_1v14   preset  49.838                 -0.012      met
ss_0c_1v14   window  49.824                 +0.017      met
ff_85c_1v26  none    48.840                 0
ff_85c_1v26  strobe  48.843                 -0.008      met
ff_85c_1v26  preset  48.843                 -0.008      met
ff_85c_1v26  window  48.837                 +0.005      met
===========  ======  =====================  ==========  ===========

No decision in the 14 searches (224 trials) changed between the two reads. At reltol 1e-3
(commit 649ed3b, 9 um unit) the window path had read +0.137% and -0.140%, the solver's own
error. A single transient at ff, 85 C with the step at the threshold shows why the strobe's
timing matters at all: the ramp still rises by 1.4 mV in the first nanosecond after the
step's switch-off, peaks about 1 ns after it, and then falls by 0.2 mV a nanosecond, and the
strobe comes 0.9 ns after the switch-off there (plain ngspice of the bench's deck with the
comparator's clock held low for the droop, 9 um unit, not a make target).

R8 runs the comparator bench over 300 fixed-seed samples at typical and ss, 0 C, 1.14 V,
searching at the 160 mV reference, on the comparator's schematic. ``make review-cases PARTS=r8
JOBS=6`` on commit 2faba99 took 16.9 minutes on 8 cores beside other runs:

===========  =======  ==========  ==========================================
Corner       Samples  Sigma (mV)  Sigma of each run of 30 consecutive samples
===========  =======  ==========  ==========================================
tt_27c_1v20  300      1.548       1.245 to 1.960 mV (14.0% of the mean)
ss_0c_1v14   300      1.378       1.110 to 1.658 mV (12.8% of the mean)
===========  =======  ==========  ==========================================

The spread of the runs of 30 lies near the 13.1% that a normal draw gives, and the row's 2 mV
holds in every run of 30, with 2% to spare in the worst. With both comparator tails at 2 um the
300 samples had read 1.494 mV and 1.377 mV.

Clock duty
----------

The chopper swaps at the clock's falling edge, and the datasheet allows a duty of 45 to 55%.
``make duty`` runs the bench replica_offset with the clock's high time and the chop edge moved
(parameter ``duty`` of the replica sequence), over the row's 30 fixed-seed samples at typical,
transistors with the extracted core. On commit 2faba99 it took 11.5 minutes on 2 of 8 cores
beside other runs:

===========  ====  =========  ==========  ==========  =============  ===========
Corner       Duty  Mean (mV)  Sigma (mV)  Least (mV)  Greatest (mV)  Under 1 mV
===========  ====  =========  ==========  ==========  =============  ===========
tt_27c_1v20  45%   -0.191     1.210       -2.395      2.640          missed
tt_27c_1v20  50%   -0.034     0.410       -0.775      0.924          met
tt_27c_1v20  55%   0.127      0.399       -0.800      0.857          met
===========  ====  =========  ==========  ==========  =============  ===========

At 45% the residue misses the row's 1 mV sigma, and the case is listed as open. The same 30
samples at 45% in copies of the bench read 1.21 mV with reltol 1e-4, 1.20 mV with no step cap
and 1.21 mV with a 0.2 ns cap, so the solver plays no part. With the 9 um unit the run had read
0.906, 0.292 and 0.332 mV (commit f960861), but over 100 samples at 45% the 9 um unit reads
1.03 mV (commit 649ed3b) and the 8.89 um unit 1.13 mV (commit a120d0d), so the case missed
before the unit changed as well (Design failures, "Replica offset at 45% clock duty"). Why 45% spreads three times as
much as 55% was not looked into, and the runs at the other corners were not made.

Code-to-corner sweep
--------------------

``make sweep JOBS=4`` runs the code-table bench over all 64 codes at the five corners (53.2
minutes on 8 cores beside other runs, commit 9b5996b): the replica's ramp and the filter's .ac
corner at each code, on the transistors with the extracted core. Every corner's curve falls
monotonically with the code. The trim point is where the ramp meets the reference, read
between codes.

===========  =========  ================  =========================  ============  =============  =====
Corner       Trim code  fc at trim (MHz)  Step at the trim code (%)  Code 0 (MHz)  Code 63 (MHz)  Span
===========  =========  ================  =========================  ============  =============  =====
tt_27c_1v20  29.98      9.883             1.714                      20.16         6.244          3.229
ss_0c_1v14   14.61      9.891             2.408                      15.17         4.497          3.373
ss_85c_1v14  8.209      9.884             2.860                      12.77         3.794          3.366
ff_0c_1v26   59.17      9.880             1.164                      28.98         9.435          3.072
ff_85c_1v26  38.69      9.908             1.394                      22.53         7.319          3.078
===========  =========  ================  =========================  ============  =============  =====

The trim point lies within 9.880 to 9.908 MHz at the five corners, 0.3% apart. The largest step
anywhere in the bank is between codes 0 and 1: 3.49% at typical, 3.76% at ss_0c_1v14, 3.74% at
ss_85c_1v14, 3.28% at ff_0c_1v26 and 3.25% at ff_85c_1v26; the smallest, at code 62 to 63, is
1.03 to 1.08%. The code table's trim point involves no comparator decision. The whole
circuit's nominal calibrations take codes 30, 14, 8, 59 and 39, beside the table's trim codes
above, where the floor alone would give 29, 14, 8, 59 and 38. With the 9 um unit
and 157.5 mV the trim point had lain at 9.708 to 9.737 MHz (``make sweep`` of 2026-12-24).
