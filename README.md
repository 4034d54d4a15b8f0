# Essquad

Essquad is a self-calibrating baseband channel-select filter for a low-IF receiver on IHP
SG13G2. It is a fully differential second-order Butterworth Gm-C low-pass with a 10 MHz
corner, built from Nauta inverter transconductors on sg13_lv devices, for a 1.14 to 1.26 V
supply and 0 to 85 C. At start-up a replica integrator, a StrongARM comparator and a
successive-approximation search set a 6-bit cap_cmim bank on every integrator node. The code
is then frozen and the clock stops, so the filter runs continuous-time.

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
                                   replica: presets, |           |
                                   load copy, dummies|           v
                        code[5:0] <----------------- cal_sar <- clk, rst_n
```

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | filter input, common mode at vcm |
| outp, outn | out | filter output, designed for 0.1 pF per side |
| vcm | out | trip point of a unit inverter, for the driver, step and reference |
| stepp, stepn | in | 50 mV differential calibration step around vcm |
| refp, refn | in | calibration reference, 152 mV differential around vcm |
| clk | in | 10 MHz calibration clock, may stop after done |
| rst_n | in | low holds the reset code 100000, rising starts calibration |
| done | out | code frozen |
| code0 to code5 | out | trim code |
| vdd, vss | supply | 1.14 to 1.26 V |

## Results

RESULTS_TABLE

## Building and testing

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim code
model, xschem, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the sign-off
command installed on the design machine. `signoff run` judges every row of the
specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list of open items in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the search logic and runs the whole circuit at typical |
| `make check` | the measurement tests (pytest), then `signoff run signoff/essquad.toml` |
| `make CORNER=ss_85c_1v14` | the whole circuit at another corner |

The test command is `make check`, and `.ci/run` calls it on a clean clone.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols, typed out by `make_schematics.py` |
| `spice/` | hand-written levels above the leaves: biquad, replica, essquad |
| `rtl/` | the search logic and its co-simulation wrapper |
| `benches/` | ngspice decks and their post scripts |
| `measure/` | reading raw files, the step-response corner, IM3 and window averages |
| `tests/` | pytest tests of `measure`, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review and design failures |
