# Essquad

Essquad is a self-calibrating baseband channel-select filter for a low-IF receiver on IHP
SG13G2. It is a fully differential second-order Butterworth Gm-C low-pass with a 10 MHz
corner, built from Nauta inverter transconductors on sg13_lv devices, for a 1.14 to 1.26 V
supply and 0 to 85 C. At start-up a replica integrator, a StrongARM comparator and a
successive-approximation search set a 6-bit cap_cmim bank on every integrator node. The code
is then frozen and the clock stops, so the filter runs continuous-time. It holds the corner at
the temperature and supply of the calibration, so calibrate again after either moves.

The [Essquad datasheet](doc/datasheet.rst) gives its ports, operating conditions, results and
curves; the [Verilog-A model](doc/model.rst) document gives the behavioural view for system
simulation.

The replica keeps only its transconductor behind the mid-window chopper. Node 1's other
capacitance (Load 1's gates, the drains on node 1, Gm_2's gates, the comparator's pair and the
switch gates) is copied onto the replica bank by devices that put no current into it, so the
swap moves almost no charge. The step is taken off for two RC stages (kit buffers, rppd and
cap_cmim) around the swap, and the window's closing edge passes the same two stages, so the
step stays on for one clock period. Every bank capacitor sits behind NMOS fingers of one time constant (about 0.3 ns),
whose phase lead follows the transconductors' own delay over the corners and keeps Q steady.

```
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
```

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | filter input, common mode at vcm |
| outp, outn | out | filter output, designed for 0.1 pF per side |
| vcm | out | trip point of a unit inverter, for the driver, step and reference |
| stepp, stepn | in | 50 mV differential calibration step around vcm |
| refp, refn | in | calibration reference, 160 mV differential around vcm |
| clk | in | 10 MHz calibration clock, duty 45 to 55%, may stop after done |
| rst_n | in | low holds the reset code 100000, rising starts calibration |
| done | out | code frozen |
| code0 to code5 | out | trim code |
| vdd, vss | supply | 1.14 to 1.26 V |

The step and the reference must be centred on vcm, the trip point of a unit inverter, because
the replica's common mode is set only by the preset, and they must be driven from at most 100
ohm a pin. The filter input should be quiet during the 2 us of calibration.

## Layout

gm_core is drawn by `layout/gm_core.tcl` in Magic from the kit's device generators. Gm_in,
Gm_fb and the replica's transconductor are unit inverters interleaved in common-centroid order
inside a ring of dummies. The banks of node 1 and of the replica, both sides, share one
cap_cmim array in point-mirrored quarters with a dummy ring, and each unit has its switch
finger beside it. The core measures 84,876 um2 (the `.ci/run` of commit 55ba42f) and passes the kit's DRC and LVS in
`signoff run signoff/gm_core.toml`. The own rule script finds LU.b at 4.0 um at most and no
wide-metal spacing violation. Every bench of the filter simulates the core's extraction with
coupling capacitance, with parallel devices merged by `layout/merge_parallel.py`.
`doc/layout.png` is drawn from the GDS by `doc/plots/layout.py`.

## Verilog-A model

`model/essquad.va` is a continuous-time view of the filter after calibration, with the ports of
the subcircuit `essquad` in the same order and the frozen code as an instance parameter. The
bench `model` fits it at a corner from block benches of the signed-off netlist
(`model/fit.py`), calibrates the whole circuit there for the code, and compares the view's
-3 dB corner with the transistors' at that code (row `model_agreement`). To use it in a
receiver's simulation, run the bench at the corner of interest, take the card `essquad_fit.mod`
from its run folder, compile the view with `make model`, and instantiate it:

```
.include essquad_fit.mod
ndut inp inn outp outn vcm stepp stepn refp refn clk rst_n done c0 c1 c2 c3 c4 c5 vdd 0
+ essquad_fit code=28
.control
pre_osdi build/model/essquad.osdi
```

The code outputs and done hold the code; the calibration inputs are open. The model's
equations, fitted parameters at the five corners, its records (code-to-corner curves, IM3
against the tone level, noise) and its limits are in the [Verilog-A model](doc/model.rst)
document.

## Search logic and flow

`rtl/cal_sar.sv` is checked by the bench `sar_bench`: a self-checking cocotb bench in Icarus
around a model of the replica and comparator (`tests/logic/`, it prints `failures = N`), then
the stock flow's synthesis and a reset test of the gate-level netlist with the kit's cell
models (`unknown_outputs = N`). The bench `sar_flow` runs `flow/run.sh`, the stock OpenROAD
flow with `flow/cal_sar/config.mk` and `constraint.sdc` (10 MHz, 5% derate, the kit's slow
and fast Liberty), and reads the worst setup and hold slack over both corners and the routing
and DRC violations from the flow's own reports.

## Results

These figures come from the `.ci/run` of commit 55ba42f on a clean clone with an empty HOME
(the `.ci/run` of commit 2564433, where the bank's sizes moved into the core's script, gave the same table in 24.6 minutes), which ran `signoff run` on both configurations:
gm_core SIGNOFF PASS (DRC, LVS, extraction, its rows and its planted layout fault) and the
filter SIGNOFF PASS (every row, including the model's, the search logic's and the flow's,
and its three planted faults). The filter's benches simulate gm_core from its extraction and
every other cell from its schematic (signoff's table calls that mixture "on the schematic").
The whole `.ci/run` took 23.7 minutes on 8 cores, exit 0. One whole-circuit calibration took
about 106 s at typical in that run, beside other runs. The generated table of every row is in
the [Essquad datasheet](doc/datasheet.rst).

| Row | Limit | Result | Where |
|---|---|---|---|
| -3 dB corner after calibration, typical | 9.4 to 10.6 MHz | 9.82 MHz (code 30) | tt_27c_1v20 |
| -3 dB corner after calibration, every corner | 9.4 to 10.6 MHz | 9.82 to 9.94 MHz | tt_27c_1v20 to ss_0c_1v14 |
| Same, over 12 mismatch samples a corner | 9.4 to 10.6 MHz | 9.60 to 10.48 MHz, none outside | ff_85c_1v26 to ss_0c_1v14 |
| -3 dB corner with the reset code | printed | 5.73 to 14.05 MHz | |
| Calibration cycles | at most 40 | 19.5 | every corner |
| DC differential gain | -1 to 1 dB | -0.10 to +0.05 dB | |
| Input-referred noise, 10 kHz to 10 MHz | at most 120 uVrms (80 stretch) | 74.5 uVrms | tt_27c_1v20, at the calibrated code |
| IM3, 2.0 and 2.2 MHz, 100 mVpp each | at most -35 dBc | -65.0 to -56.0 dBc | worst at ff_85c_1v26 |
| Supply current after calibration | at most 1.7 mA | 1.07 mA | tt_27c_1v20 |
| Comparator offset, sigma of 30 samples | at most 2 mV | 1.24 mV | tt_27c_1v20 |
| Bank range, full code over empty code | at least 3 | 5.63 to 5.65 | |
| Common-mode loop gain margin | at least 6 dB | 15.1 dB | |
| Replica first ramp after start-up | at most 1% | 0.057% | tt_27c_1v20 |
| Filter common mode after start-up | 0.35 to 0.65 of vdd | 0.43 to 0.44 | |
| Verilog-A model against the transistors, corner at the calibrated code | at most 3% | 0.11 to 0.64% | worst at ff_85c_1v26 |
| IM3 on the model (stretch) | at most -45 dBc | -61.6 dBc | tt_27c_1v20 |
| Failed checks, cocotb bench of cal_sar | 0 | 0 | |
| Unknown outputs after reset, gate-level cal_sar | 0 | 0 | |
| Worst setup / hold slack, routed cal_sar, slow and fast Liberty | at least 0 | 24.35 / 0.110 ns | |
| Routing and DRC violations, routed cal_sar | 0 | 0 | |
| Core area | printed | 84,876 um2 | gm_core |
| Replica ramp against g V_step T / C (own row) | at most 0.5% | 0.143% | tt_27c_1v20 |
| Replica offset after chopping, sigma of 30 (own row) | at most 1 mV | 0.41 mV | tt_27c_1v20 |
| Codes left to the slow end (own row) | at least 2 | 8 | ss_85c_1v14 |
| Codes left to the fast end (own row) | at least 4 | 4 | ff_0c_1v26 |
| Strobe after the step's switch-off, 12 samples a corner (own row) | at least 0.3 ns | 0.57 to 1.58 ns | ff_0c_1v26 lowest |
| Bank step at the calibrated code (own row) | at most 3% | 2.90% | ss_85c_1v14 |
| Span at the node, code 0 over code 63 (own row) | at least 3 | 3.07 to 3.37 | ff_0c_1v26 lowest |

The calibrated codes are 30 at typical, 14 at ss_0c_1v14, 8 at ss_85c_1v14, 59 at ff_0c_1v26
and 39 at ff_85c_1v26. The bank's unit is 8.89 um and the reference 160 mV, which aims the
search at about 9.9 MHz with the step at the slow corner under 3% (Design failures, "Trimmed
corner at ff, 85 C over 24 samples with the gated strobe", attempt 2). The trimmed corner over
the twelve samples a corner then spans 9.60 to 10.48 MHz, lowest at ff_85c_1v26 and highest at
ss_0c_1v14, and the fast end keeps exactly the 4 codes of its row at ff_0c_1v26. The
comparator's strobe is the clock gated by the window's closing edge, so it reads the ramp 0.57
to 1.58 ns after the step's switch-off.
The planted faults (a trim inverter's width, Load 2's cross units, a missing tap row in gm_core, the
comparator's polarity in cal_sar) each failed their row or check in that run. The items still
open are in `signoff/pending`, which `.ci/run` prints. The longer runs outside CI are in
[Verification outside CI](doc/verification.rst) and, for the model, in the
[Verilog-A model](doc/model.rst) document. `doc/step_response.png` shows the step response
with the reset code and after calibration at typical, drawn by `doc/plots/step_response.py`
from the typical calibrate run of the `.ci/run` of commit 55ba42f.

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim code
model, xschem, Magic, Netgen, Icarus Verilog, OpenVAF, Yosys, the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with numpy, pytest, cocotb and the klayout module (matplotlib for the
datasheet's plots), and `signoff`, the sign-off command installed on the design machine.
`.ci/run` installs the Python packages at pinned versions. `signoff run` judges every row of the
specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list of open items in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the search logic and runs the whole circuit at typical |
| `make layout` | draws gm_core in Magic into `build/layout` and extracts it with parallel devices merged |
| `make model` | compiles the Verilog-A view with OpenVAF into `build/model/essquad.osdi` |
| `make test` | the tests of the measurement, layout and verification scripts (pytest) |
| `make check` | the above, the own layout rule script, then `signoff run` of `signoff/gm_core.toml` and `signoff/essquad.toml` |
| `make CORNER=ss_85c_1v14` | the whole circuit at another corner |
| `make mismatch`, `tail`, `crossings`, `review-cases`, `sweep` | long runs outside CI, written to `build/verify/` |
| `make model-runs` | the model fitted at the five corners, its code-to-corner curves, IM3 against the tone level and noise density, with the transistors' im3 and noise benches beside it |

The test command is `make check`, and `.ci/run` calls it on a clean clone.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols; `make_schematics.py` types out the unit cells, and the StrongARM is drawn by hand |
| `spice/` | hand-written levels above the leaves: biquad, replica, sequencer, essquad |
| `rtl/` | the search logic and its co-simulation wrapper |
| `model/` | the Verilog-A view and its fit from the block benches |
| `flow/` | the OpenROAD flow's configuration and constraints for cal_sar, and the script that runs it |
| `layout/` | the Magic script of gm_core, the extraction settings, the merge of parallel devices and the own rule script |
| `benches/` | ngspice decks and their post scripts, with the long decks that `verify/` runs |
| `measure/` | reading raw files, the step-response corner, IM3, window averages and code tables |
| `verify/` | the long runs outside CI and their configuration with the crossing corners |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, the planted faults in `tests/faults/` and the cocotb and gate-level benches of cal_sar in `tests/logic/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | datasheet, model, design review, design failures, verification results, the plots and their scripts |
