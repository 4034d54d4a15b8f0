Essquad datasheet
=================

Essquad is a fully differential second-order Butterworth Gm-C low-pass with a 10 MHz corner,
for the baseband channel filter of a low-IF receiver on IHP SG13G2. It is built from Nauta
inverter transconductors on sg13_lv devices and runs from 1.14 to 1.26 V over 0 to 85 C.
At start-up it trims its own corner against the 10 MHz clock. A replica integrator ramps
for one clock period into a copy of the filter's bank, a StrongARM comparator compares the
ramp with the reference, and a successive-approximation search sets the 6-bit cap_cmim bank
of every integrator node. The code is then frozen and the clock may stop, so the filter runs
continuous-time with no clock in it. The code holds the corner at the temperature and supply at
which it was found. With the code held, a part calibrated at one end of the temperature range
leaves 10 MHz +-6% at the other end, and one calibrated at 1.2 V leaves it at 1.14 V and at
1.26 V, so the calibration is repeated (rst_n low, then high, with the clock running) after the
temperature or the supply has moved.

Block diagram
-------------

::

                 +--------------------- gm_core ----------------------+
     inp/inn --->| Gm_in --+                                          |
                 |         +-- node 1 (bank, half unit) --+           |
     outn/outp ->| Gm_fb --+            |                 |           |
                 |                      |                 v           |
     step ------>| chopper -> Gm_rep -> chopper -> replica bank ----+ |
                 +--------------------------------------|-----------|-+
                          biquad: Load 1, Gm_2, Load 2,  |           |
                          node 2 banks ---> outp/outn    |           v
                                                         |   strongarm <- refp/refn
                                      replica: presets,  |           |
                                      node copies        |           v
                            code[5:0] <----------------- cal_sar <- clk, rst_n

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - Filter input, common mode at vcm
   * - outp, outn
     - out
     - Filter output, designed for 0.1 pF a side
   * - vcm
     - out
     - Trip point of a unit inverter, for the driver, the step and the reference
   * - stepp, stepn
     - in
     - Calibration step, 50 mV differential around vcm, driven from at most 100 ohm a pin
   * - refp, refn
     - in
     - Calibration reference, 160 mV differential around vcm, driven from at most 100 ohm a pin
   * - clk
     - in
     - 10 MHz calibration clock, duty 45 to 55%, may stop after done
   * - rst_n
     - in
     - Low holds the reset code 100000, rising starts the calibration
   * - done
     - out
     - High once the code is frozen
   * - code0 to code5
     - out
     - Trim code, the bank's own select lines
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.14 to 1.26 V
     - sg13_lv devices only
   * - Temperature
     - 0 to 85 C
     -
   * - Load on each output
     - 0.1 pF
     - the benches load each output with a cap_cmim of that size
   * - Temperature and supply after calibration
     - those of the calibration
     - calibrate again after either moves
   * - Step and reference sources
     - centred on vcm, at most 100 ohm a pin
     - with 10 kohm a pin the trimmed corner falls outside 10 MHz +-6% at ss_0c_1v14 and ff_85c_1v26; a reference common mode off vcm moves the aimed-for capacitance (0.84% for +50 mV at ff, 85 C, document "Verification outside CI", review case R5)
   * - Filter input during calibration
     - quiet
     - the calibration takes about 2 us
   * - Calibration clock duty
     - 45 to 55%
     - at 45% the replica's offset after chopping reads 1.21 mV sigma at typical over 30 samples (1.13 mV over 100) against its 1 mV row (document "Verification outside CI", "Clock duty"), listed as open

The step and the reference must be centred on vcm, because the replica's common mode is set
only by its preset.

Calibration timing
------------------

rst_n is synchronised to clk, and the two cycles that this takes are the start-up preset
cycles. Each of the six bits then takes three cycles: a preset cycle, one integration window
of exactly one clock period (swapped at its falling edge), and a compare cycle. The
comparator's strobe is the clock gated by the window's own closing edge, so it follows the
step's switch-off by 0.57 to 1.58 ns over the corners and 12 mismatch samples a corner,
whatever the search logic's delay (row ``strobe_after_step``, at least 0.3 ns). One freeze cycle follows,
done rises and the code holds whether or not the clock keeps running. The whole circuit reads
19.5 cycles from the rising edge of rst_n to the frozen code at every corner (row
``calibration_cycles``), against 40 allowed.

Verilog-A model
---------------

A continuous-time Verilog-A view of the filter after calibration, with the ports of the
subcircuit ``essquad`` and the code as an instance parameter, serves a receiver's system
simulation. Its parameters are fitted at each corner from block benches of the signed-off
netlist (document "Verilog-A model", which gives its equations, its fitted parameters and its
limits). In ``make model-runs`` of 2026-12-25 09:02 the model's -3 dB corner at the calibrated
code lies within 0.11 to 0.64% of the transistors' at the five corners, within -0.24 to +1.30%
of the transistors' at every code, its IM3 within 1.6 dB of the transistors' up to 300 mVpp a
tone, and its noise from 10 kHz to 10 MHz at 73.9 uVrms against the transistors' 74.5 uVrms.

Search logic
------------

cal_sar is synthesisable SystemVerilog. A self-checking cocotb bench in Icarus runs it around a
model of the replica (with the half unit on the filter's side) and the comparator: the target
swept from one unit below the bank to one above it in 1/16-LSB steps (1041 searches, each
checked against the nearest code), a comparator with offset and noise from a fixed seed (the
code within one LSB), rst_n falling after every edge of a search and rising again, and the
clock stopping at either level after done, with the sequence and the cycle count checked in
every search. The synthesised gate-level netlist with the kit's
sg13g2_stdcell models passes a reset test in Icarus with no unknown output, and the stock
OpenROAD flow places and routes it on sg13g2_stdcell at 10 MHz with a 5% derate at the kit's
slow and fast Liberty corners. Their figures are the rows on the search logic in the results
table. In that run the routed block's cells take 1455 um2 at 31% utilization (the flow's own
log).

Results
-------

The table below is generated from the sign-off run that it names: ``signoff run
signoff/essquad.toml`` and ``signoff/gm_core.toml`` in the ``.ci/run`` of commit 55ba42f on a
clean clone (exit 0, SIGNOFF PASS on both, 23.7 minutes on 8 cores). Rows on the whole circuit
are simulated with gm_core from its extraction and every other cell from its schematic; the
model's rows come from the Verilog-A view fitted in the same run, the logic's from the RTL,
its synthesised netlist and the routed block. The calibrated codes are 30, 14, 8, 59 and 39
at typical, ss_0c_1v14, ss_85c_1v14, ff_0c_1v26 and ff_85c_1v26, and one whole-circuit
calibration took about 106 s of simulation at typical, beside other runs.

.. include:: results.rst

Curves
------

.. figure:: response.png

   Frequency response at the five corners with the reset code and after calibration, from an
   .ac run of the transistors with the extracted core at the codes that the ``.ci/run`` of
   commit 55ba42f calibrated (``doc/plots/response.py``).

.. figure:: trimmed_corner.png

   The -3 dB corner after calibration over 12 mismatch samples a corner, and with the reset
   code, from the calibrate runs of the ``.ci/run`` of commit 55ba42f, transistors with the
   extracted core (``doc/plots/trimmed_corner.py``).

.. figure:: code_to_corner.png

   The -3 dB corner against the code at the five corners: the Verilog-A model fitted at each
   corner (lines) and the transistors with the extracted core at every third code (dots), from
   ``make model-runs`` of 2026-12-25 09:02 and ``make sweep`` on commit 9b5996b
   (``doc/plots/code_to_corner.py``).

.. figure:: two_tone.png

   Two tones at 2.0 and 2.2 MHz at typical and the calibrated code: the model's spectrum over a
   40 us record at 100 mVpp a tone (Blackman window), and IM3 against the level of each tone on
   the model and on the transistors' im3 bench, from ``make model-runs`` of 2026-12-25 09:02
   (``doc/plots/two_tone.py``).

.. figure:: layout.png

   The drawn core, gm_core, from its GDS (``doc/plots/layout.py``).
