import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# This script shares its name with the model package, so its own folder leaves the path.
sys.path[0] = str(ROOT)
from measure import raw, tones
from measure.deck import flat
from model import fit

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
CODE_STEP = 9            # codes 0, 9, ... 63 in the node bench
TONES = (2.0e6, 2.2e6)
RECORD = (3e-6, 8e-6)    # whole periods of both tones and both products


class Failed(Exception):
    pass


def simulate(name, deck, netlist=True, extra=(), **params):
    text = [f"* {name}", Path(os.environ["SIGNOFF_HEADER"]).read_text()]
    if netlist:
        text.append(f".include {os.environ['SIGNOFF_NETLIST']}")
    text += flat(ROOT / "benches" / deck) + list(extra)
    text += [f".param {key}={value}" for key, value in params.items()] + [".end"]
    (RUN / f"{name}.sp").write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", done.stdout + done.stderr):
        raise Failed(f"{name}: ngspice failed, see {RUN / (name + '.log')}")
    return done.stdout


def calibrate():
    """The calibrated code from the whole-circuit calibration at this corner."""
    link = RUN / "cal_sar.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/rtl/cal_sar.vvp")
    found = re.search(r"(?m)^code = (\S+)", simulate("calibration", "calibrate.sp"))
    if not found:
        raise Failed("calibration printed no code")
    return int(round(float(found[1])))


def fit_blocks():
    simulate("blocks", "model_blocks.sp")
    simulate("node", "model_node.sp", code_step=CODE_STEP)
    block = fit.blocks(RUN / "model_input.raw", RUN / "model_output.raw", RUN / "model_ac.raw", VDD)
    node_fits = fit.nodes(RUN / "model_node.raw", list(range(0, 64, CODE_STEP)))
    return block | fit.noise([RUN / f"model_noise_{name}.raw" for name in ("gm", "load1", "load2")]), node_fits


def compile_model():
    done = subprocess.run(["openvaf", str(ROOT / "model" / "essquad.va"), "-o", str(RUN / "essquad.osdi")],
                          capture_output=True, text=True)
    (RUN / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (RUN / "essquad.osdi").is_file():
        raise Failed(f"openvaf failed, see {RUN / 'openvaf.log'}")


def transistors(code):
    simulate("transistors", "model_filter.sp", code=code)
    record = raw.read(RUN / "model_transistors.raw")
    return fit.corner_frequency(record.vector("frequency").real, record.vector("response"))


def view(card, code):
    """-3 dB corner and IM3 of the Verilog-A view at the code."""
    simulate("view", "model_view.sp", netlist=False, extra=fit.model_card("essquad_fit", card).splitlines(), code=code)
    response = raw.read(RUN / "model_response.raw")
    corner = fit.corner_frequency(response.vector("frequency").real, response.vector("response"))
    record = raw.read(RUN / "model_tones.raw")
    im3 = tones.im3_coherent_dbc(record.vector("time").real, record.vector("vout").real, *TONES, *RECORD)
    return corner, im3


def main():
    # BLOCKS AND CALIBRATION
    # Two ngspice runs at a time: the calibration beside the block benches.
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibration = pool.submit(calibrate)
        blocks = pool.submit(fit_blocks)
        code = calibration.result()
        block, node_fits = blocks.result()
    compile_model()
    card = fit.parameters(block, node_fits)
    # The fitted card, for the model's own sweeps outside this bench.
    (RUN / "essquad_fit.mod").write_text(fit.model_card("essquad_fit", card))
    print(f"model_code = {code}")

    # FITTED PARAMETERS
    print(f"gm_us = {1e6 * block['g']:.3f}")
    print(f"a3_per_v2 = {block['a3']:.4f}")
    print(f"a5_per_v4 = {block['a5']:.4f}")
    print(f"go_us = {1e6 * block['go']:.3f}")
    print(f"ao_per_v2 = {block['ao']:.4f}")
    print(f"kg_per_v2 = {block['kg']:.4f}")
    print(f"kg4_per_v4 = {block['kg4']:.4f}")
    for key in ("g1c", "g1d", "g2c", "g2d", "gref"):
        print(f"{key}_us = {1e6 * block[key]:.3f}")
    for key in ("k1d", "k2d"):
        print(f"{key}_ua_per_v3 = {1e6 * block[key]:.3f}")
        print(f"{key}5_ua_per_v5 = {1e6 * block[key + '5']:.3f}")
    print(f"trip_fraction = {block['trip_fraction']:.4f}")
    for key in ("g", "1", "2"):
        print(f"nw_{key}_a2hz = {block[f'nw_{key}']:.4e}")
        print(f"nf_{key}_a2 = {block[f'nf_{key}']:.4e}")
    print(f"cref_ff = {1e15 * block['cref']:.2f}")
    for number, node in node_fits.items():
        print(f"c{number}_0_ff = {1e15 * node['c0']:.2f}")
        print(f"c{number}_u_ff = {1e15 * node['cu']:.3f}")
        print(f"c{number}_fix_ff = {1e15 * node['c_fix']:.2f}")
        print(f"tau{number}_ps = {1e12 * node['tau']:.2f}")
        print(f"node{number}_g_us = {1e6 * node['g']:.3f}")
        print(f"c{number}_residual_ff = {1e15 * node['worst']:.3f}")

    # MODEL AGAINST TRANSISTORS
    with ThreadPoolExecutor(max_workers=2) as pool:
        reference = pool.submit(transistors, code)
        model = pool.submit(view, card, code)
        fc_transistors = reference.result()
        fc_model, im3 = model.result()
    print(f"fc_transistors_mhz = {fc_transistors / 1e6:.4f}")
    print(f"fc_model_mhz = {fc_model / 1e6:.4f}")
    print(f"fc_error_pct = {100 * abs(fc_model - fc_transistors) / fc_transistors:.3f}")
    print(f"im3_dbc = {im3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, ValueError, OSError, raw.RawFileError) as error:
        sys.exit(f"model: {error}")
