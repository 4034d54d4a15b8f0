Verilog-A model
===============

``model/essquad.va`` is a continuous-time view of the filter after calibration, for a
receiver's system simulation and for the records that are too long for the transistors. Its
parameters are fitted at each corner by ``model/fit.py`` from block benches of the same
netlist that sign-off simulates (gm_core from its extraction, the other cells from their
schematics). Figures below name the run that made them, and say whether they come from the
model or from the transistors.

Equations
---------

Each transconductor (Gm_in, Gm_fb, Gm_2) drives each side of its output with half of

- the differential current g (v + a3 v^3 + a5 v^5 + 2 a2 v_c v), where v is its differential input
  after a first-order lag tau_g (the units' channel delay and gate-drain feedthrough) and v_c
  its input common mode from the trip point, and
- an output conductance on each side, go (1 + kg v^2 / 4 + kg4 v^4 / 16) (u + ao u^3), where u is that
  side's voltage from the trip point. The factor with kg is the growth of each side's current,
  and so of its output conductance, with the input.

Gm_in's gates load the input with cin a side. Each load is a common-mode conductance on each
side, gc (u_c + bc u_c^2 + ac u_c^3), and a differential current gd v + kd v^3 + kd5 v^5 between
the sides.
Load 1's self and cross halves cancel, so its gd is small and of either sign, and kd is what
is left of their cubics. Each node carries C0 + code Cu, of which C_fix sits on the node and
the rest behind the bank switches, with the time constant tau of those switches. The noise of
each gm cell and of each load is a differential current noise, white plus flicker over f. The
vcm port is the trip point, trip_fraction of the supply, behind gref and cref.

Ports and use
-------------

The module's ports are those of the subcircuit ``essquad``, in the same order: ``inp inn outp
outn vcm stepp stepn refp refn clk rst_n done code0 ... code5 vdd vss``. The code is an
instance parameter, the code that calibration freezes at the corner of interest; the
``code`` and ``done`` outputs hold it at the supply's levels. The calibration inputs load
nothing but a 1 Tohm leak each. The search itself is not modelled (continuous-time only).
For a receiver's simulation::

    ndut inp inn outp outn vcm stepp stepn refp refn clk rst_n done c0 c1 c2 c3 c4 c5 vdd 0
    + essquad_fit code=28
    .control
    pre_osdi build/model/essquad.osdi
    ...

with the model card that the bench ``model`` writes as ``essquad_fit.mod`` in its run folder
at the corner (``signoff sim signoff/essquad.toml model --corner tt_27c_1v20 --out DIR``
leaves it in ``DIR/spec/model/tt_27c_1v20``). ``make model`` compiles the view with OpenVAF.
The kit's models must be loaded for the benches' cap_cmim loads, not for the view itself.

Fit
---

The bench ``model`` (a command bench that lists its cells) runs, at one corner:

- ``benches/model_blocks.sp``: gm_cell with its input swept differentially around the trip
  point out to +-0.45 V (g, a2, a3, a5), its output swept at 17 input levels (go, ao, kg,
  kg4), both loads swept in common and in differential mode (gc, bc, ac, gd, kd, kd5), an AC
  run for tau_g, cin and the vcm port, and .noise of gm_cell and both loads with their outputs
  held. The terms up to the cubic come from a fit over +-0.2 V; the fifth-power terms are
  fitted over the wider range to what the cubic leaves;
- ``benches/model_node.sp``: the admittance of node 1 and node 2 in the filter at codes 0,
  9, ... 63, from which C0, Cu, C_fix and tau come;
- the whole-circuit calibration of that corner, for the code;
- an .ac run of the transistors at that code (``essquad_fixed``) and of the fitted view,
  whose -3 dB corners give ``fc_error_pct`` (row ``model_agreement``), and two tones at 2.0
  and 2.2 MHz, 100 mVpp each, on the view (``im3_dbc``, stretch row ``im3_model``).

The fit's tests (``tests/test_model_fit.py``) use decks in ``tests/cases`` with planted
polynomials, conductances, a lag, node capacitances and resistor noise, in both orders where
a sign or a worst is read, and garbled and empty records, which must fail.

Fitted parameters
-----------------

From the bench ``model`` at the five corners in ``make model-runs`` of 2026-12-25 09:02 (model
fitted from the transistors, gm_core extracted). The IM3 and corner rows are the bench's own
figures.

.. include:: model_parameters.rst

Records on the model
--------------------

``make model-runs`` fits the model at the five corners and then runs the view in plain ngspice
decks that ``verify/model_runs.py`` types out. Its tables go to
``build/verify/model-runs.txt``; the figures below were copied from the run named at each.

The run: ``make model-runs JOBS=4`` of 2026-12-25 09:02 on commit 9b5996b, with the 8.89 um
bank unit (7.1 minutes on 8 cores beside other runs), which fitted the model at the five
corners and ran the transistors' im3 bench at four tone levels and the noise bench at typical
beside it. The transistors' every-code sweep is ``make sweep`` on the same commit
(Verification outside CI, "Code-to-corner sweep"), whose benches take no comparator decision.

Agreement at the calibrated code (.ac, the model's corner against the transistors' at the code
that the whole-circuit calibration froze at that corner):

===========  ====  =================  ===========  =========  ===============
Corner       Code  Transistors (MHz)  Model (MHz)  Error (%)  Model IM3 (dBc)
===========  ====  =================  ===========  =========  ===============
tt_27c_1v20  30    9.781              9.770        0.112      -61.55
ss_0c_1v14   14    9.904              9.934        0.309      -63.13
ss_85c_1v14  8     9.789              9.848        0.599      -61.12
ff_0c_1v26   59    9.829              9.851        0.225      -60.61
ff_85c_1v26  39    9.781              9.843        0.638      -56.41
===========  ====  =================  ===========  =========  ===============

The model's IM3 at 100 mVpp a tone lies within 1.2 dB of the transistors' at typical
(-62.73 dBc, im3 bench).

Code to corner. The model's corner at all 64 codes (one .ac run with 64 instances of the view a
corner) against the transistors' every-code sweep lies within -0.24 to +1.30% at every corner,
the largest difference at code 0. The model's span, code 0 over code 63, is 3.27 at typical,
3.41 at ss_0c_1v14, 3.41 at ss_85c_1v14, 3.11 at ff_0c_1v26 and 3.12 at ff_85c_1v26 (the
transistors: 3.23, 3.37, 3.37, 3.07 and 3.08). The datasheet's code-to-corner figure draws both.

Two tones at 2.0 and 2.2 MHz at typical, code 30, against the level of each tone (5 us record
read on whole periods):

===========  ===========  =============================
Tone (mVpp)  Model (dBc)  Transistors, im3 bench (dBc)
===========  ===========  =============================
50           -75.0        not run
100          -61.55       -62.73
200          -45.71       -47.33
300          -35.67       -34.24
400          -29.24       -26.42
600          -22.35       not run
800          -18.96       not run
===========  ===========  =============================

IM3 reaches -35 dBc at 309 mVpp a tone on the model and at 293 mVpp on the transistors (both
interpolated on a log scale of the level). A 40 us record at 100 mVpp a tone, read the same
way, gives -61.55 dBc; its spectrum is the datasheet's two-tone figure.

Noise at typical, code 30, input-referred (.noise of the view):

=========  =======
Frequency  nV/rtHz
=========  =======
10 kHz     112.3
100 kHz    39.79
1 MHz      22.0
10 MHz     26.13
=========  =======

Integrated from 10 kHz to 10 MHz the model gives 73.9 uVrms, the transistors' noise bench on
the extracted core 74.5 uVrms.

Planted fault
-------------

The planted circuit fault ``tests/faults/circuit_damping_units.patch`` gives Load 2 five cross
units where three are meant. In a copy with the patch, the bench ``model`` at typical
(``signoff sim signoff/essquad.toml model --corner tt_27c_1v20``, both comparator tails then
at 2 um) fitted Load 2's differential conductance at 459.8 uS against 631.1 uS, and the
model's corner at the calibrated code 28 at 12.69 MHz against 9.93 MHz, with the transistors
at 12.70 MHz. In sign-off the fault is aimed
at the row ``function_typical``, which it failed in the ``.ci/run`` of commit f960861.

Limits of the model
-------------------

- The view holds the code that calibration gives; it does not calibrate.
- Its nonlinearity ends at the fifth power, fitted out to +-0.45 V differential, as far as
  node 1 swings at 300 mVpp a tone. IM3 agrees with the transistors within 1.6 dB up to
  300 mVpp a tone and reads 2.8 dB better at 400 mVpp; above that no transistor run was made.
- Node 1's capacitance departs from a straight line in the code by up to 36 fF (0.3 of a unit,
  ``c1_residual_ff`` of the bench ``model`` in ``make model-runs`` of 2026-12-25 09:02).
- Devices' mismatch is not in the model; the trimmed corner over mismatch comes from the
  transistors.
