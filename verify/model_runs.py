"""Long runs on the Verilog-A model: code-to-corner curves, two tones against level, noise density.

The bench model fits the model at each corner (block benches and the calibration of that
corner, through signoff sim). Its fitted card then runs here in plain ngspice decks that this
script types out: every code at once, two tones at a range of levels with one long spectrum,
and .noise at the calibrated code. The transistors are run beside it where a figure is
compared: the im3 bench at three levels and the noise bench, both at typical.
"""
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw, tones
from model import fit
from verify import runs

CORNERS = "tt_27c_1v20,ss_0c_1v14,ss_85c_1v14,ff_0c_1v26,ff_85c_1v26"
TYPICAL = "tt_27c_1v20"
WORK = runs.RESULTS / "model"

TONES = (2.0e6, 2.2e6)
LEVELS = (0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4)   # V, amplitude of each tone, differential
SPECIFIED = 0.05                                   # 100 mVpp differential each
TRANSISTOR_LEVELS = (0.05, 0.1, 0.15, 0.2)
LIMIT_DBC = -35.0
SHORT = (3e-6, 8e-6)       # whole periods of both tones and both products
LONG = (3e-6, 43e-6)       # 40 us, 80 and 88 periods of the tones
NOISE_BAND = (1e4, 1e7)


class Failed(runs.Failure):
    pass


# DECKS
# Each deck is the corner's header, the fitted card, the Verilog-A view and its next stage
# (0.1 pF of cap_cmim a side, as the filter's benches load it).

def card_of(folder):
    card = folder / "essquad_fit.mod"
    if not card.is_file():
        raise Failed(f"the bench model left no fitted card in {runs.shown(folder)}")
    return card.read_text()


def dut(name, code, source):
    """One model instance at a code, driven differentially around its own vcm from source."""
    return [f"binp{name} insp{name} 0 v = v(vcm{name}) + 0.5 * v({source})",
            f"binn{name} insn{name} 0 v = v(vcm{name}) - 0.5 * v({source})",
            f"rinp{name} insp{name} inp{name} 200",
            f"rinn{name} insn{name} inn{name} 200",
            f"ndut{name} inp{name} inn{name} outp{name} outn{name} vcm{name} vcm{name} vcm{name} vcm{name} vcm{name} 0 0"
            f" done{name} c0{name} c1{name} c2{name} c3{name} c4{name} c5{name} vdd 0 essquad_fit code={code}",
            f"xloadp{name} outp{name} 0 cap_cmim w=8.1u l=8.1u",
            f"xloadn{name} outn{name} 0 cap_cmim w=8.1u l=8.1u"]


def deck(folder, title, body, control):
    header = (folder / "header.spice").read_text()
    return "\n".join([f"* {title}", header, card_of(folder), "vsup vdd 0 {vdd}", *body, ".control",
                      "pre_osdi essquad.osdi", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def simulate(work, name, text):
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", done.stdout + done.stderr):
        raise Failed(f"{name}: ngspice failed, see {runs.shown(work / (name + '.log'))}")


def prepare(corner, folder):
    """A work folder for one corner with the model, the kit's ngspice settings and the card."""
    work = WORK / corner
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for name in ("essquad.osdi",):
        if not (folder / name).is_file():
            raise Failed(f"the bench model left no {name} in {runs.shown(folder)}")
        shutil.copy(folder / name, work / name)
    settings = folder.parent.parent.parent / "spice" / ".spiceinit"
    if not settings.is_file():
        raise Failed(f"no ngspice settings at {runs.shown(settings)}")
    shutil.copy(settings, work / ".spiceinit")
    return work


# CODE TO CORNER

def code_sweep(corner, folder):
    """-3 dB corner of the model at every code, from one .ac run with 64 instances."""
    work = prepare(corner, folder)
    body = ["vdiff vdiff 0 dc 0 ac 1"]
    for code in range(64):
        body += dut(f"c{code}", code, "vdiff")
    control = ["ac dec 400 1meg 100meg"]
    control += [f"let r{code} = v(outpc{code}) - v(outnc{code})" for code in range(64)]
    control += ["write model_codes.raw " + " ".join(f"r{code}" for code in range(64))]
    simulate(work, "codes", deck(folder, f"Essquad model, every code, {corner}", body, control))
    record = raw.read(work / "model_codes.raw")
    frequency = record.vector("frequency").real
    return [fit.corner_frequency(frequency, record.vector(f"r{code}")) for code in range(64)]


# TWO TONES

def two_tone(folder, code, level, name, stop):
    work = WORK / TYPICAL
    body = ["vtone1 tone1 0 dc 0 sin(0 {} {:g})".format(level, TONES[0]),
            "vtone2 vdiff tone1 dc 0 sin(0 {} {:g})".format(level, TONES[1])] + dut("", code, "vdiff")
    control = ["option reltol=1e-6 abstol=1e-15 vntol=1e-9", f"tran 1n {stop:g} 0 1n", "let vout = v(outp) - v(outn)", f"write {name}.raw vout"]
    simulate(work, name, deck(folder, f"Essquad model, two tones of {level} V", body, control))
    record = raw.read(work / f"{name}.raw")
    return record.vector("time").real, record.vector("vout").real


def level_at(levels, im3, limit):
    """The tone level where IM3 crosses the limit, interpolated on a log scale of the level."""
    for k in range(len(levels) - 1):
        if im3[k] <= limit < im3[k + 1]:
            x0, x1 = math.log(levels[k]), math.log(levels[k + 1])
            return math.exp(x0 + (limit - im3[k]) / (im3[k + 1] - im3[k]) * (x1 - x0))
    return math.nan


def spectrum(time, v, start, stop):
    """Power spectrum in dB against the stronger tone, Blackman-Harris window, with frequencies."""
    inside = (time >= start) & (time <= stop)
    points = 2 ** int(math.ceil(math.log2(4 * inside.sum())))
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, v)
    window = np.blackman(points)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(points, (stop - start) / points)
    tone = max(power[np.argmin(np.abs(frequency - f))] for f in TONES)
    return frequency, 10 * np.log10(np.maximum(power / tone, 1e-30))


# NOISE

def noise(folder, code):
    work = WORK / TYPICAL
    body = ["vdiff vdiff 0 dc 0 ac 1"] + dut("", code, "vdiff")
    control = ["noise v(outp, outn) vdiff dec 20 1k 100meg", "setplot previous",
               "let input_density = inoise_spectrum", "let output_density = onoise_spectrum",
               "write model_noise.raw input_density output_density"]
    simulate(work, "noise", deck(folder, "Essquad model, noise", body, control))
    record = raw.read(work / "model_noise.raw")
    return record.vector("frequency").real, record.vector("input_density").real


def integrated_uvrms(frequency, density, band):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise Failed("fewer than 10 noise points inside the band")
    f, s = frequency[inside], density[inside] ** 2
    return 1e6 * math.sqrt(float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f))))


# REPORT

def body(report, options):
    corners = runs.corners_option(options.corners, CORNERS)
    fits = runs.Simulation("model", ["model"], corners, samples=0)
    check_im3 = runs.Simulation("model_im3_levels", ["im3"], [TYPICAL], samples=0, at={"tone": list(TRANSISTOR_LEVELS)})
    check_noise = runs.Simulation("model_noise_check", ["noise"], [TYPICAL], samples=0)
    simulations = [fits] + ([check_im3, check_noise] if TYPICAL in corners and not options.model_only else [])
    runs.simulate(simulations, options.jobs)
    report.commands(simulations)
    fits.check()
    WORK.mkdir(parents=True, exist_ok=True)

    # FIT AND AGREEMENT
    found, folders = {}, {}
    for corner in corners:
        try:
            found[corner] = fits.figures("model", corner, needed=["model_code", "fc_transistors_mhz", "fc_model_mhz", "fc_error_pct"])
            folders[corner] = fits.folder("model", corner)
        except runs.Failure as error:
            report.fail(error)
    report.table("Model against the transistors at the calibrated code (.ac, model fitted at the corner)",
                 ["Corner", "Code", "Transistors (MHz)", "Model (MHz)", "Error (%)", "Model IM3 (dBc)"],
                 [[corner, int(f["model_code"]), f["fc_transistors_mhz"], f["fc_model_mhz"], f["fc_error_pct"], f.get("im3_dbc", math.nan)]
                  for corner, f in found.items()])

    # CODE TO CORNER
    curves = {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {corner: pool.submit(code_sweep, corner, folders[corner]) for corner in found}
        for corner, job in jobs.items():
            try:
                curves[corner] = job.result()
            except (Failed, ValueError, OSError, raw.RawFileError) as error:
                report.fail(f"code sweep at {corner}: {error}")
    if curves:
        with (WORK / "codes.csv").open("w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["code", *curves])
            for code in range(64):
                writer.writerow([code, *(f"{curves[corner][code] / 1e6:.5f}" for corner in curves)])
        report.table("Model -3 dB corner against the code (MHz, .ac of the model fitted at each corner)",
                     ["Code", *curves], [[code, *(curves[corner][code] / 1e6 for corner in curves)] for code in range(0, 64, 3)])
        rows = []
        for corner, curve in curves.items():
            f = np.array(curve) / 1e6
            nearest = int(np.argmin(np.abs(f - 10)))
            steps = 100 * (f[:-1] / f[1:] - 1)
            rows.append([corner, f[0], f[63], f[0] / f[63], nearest, f[nearest], float(steps.max()),
                         int(found[corner]["model_code"])])
        report.table("Model code table", ["Corner", "Code 0 (MHz)", "Code 63 (MHz)", "Span", "Code nearest 10 MHz",
                                          "Its corner (MHz)", "Largest step (%)", "Calibrated code"], rows)

    # TWO TONES AND NOISE AT TYPICAL
    if TYPICAL not in found:
        return
    folder, code = folders[TYPICAL], int(found[TYPICAL]["model_code"])
    levels = []
    for level in LEVELS:
        try:
            time, v = two_tone(folder, code, level, f"tones_{level:g}", SHORT[1])
            levels.append((level, tones.im3_coherent_dbc(time, v, *TONES, *SHORT)))
        except (Failed, ValueError, raw.RawFileError) as error:
            report.fail(f"two tones of {level} V: {error}")
    transistors = {}
    if check_im3 in simulations:
        for level in TRANSISTOR_LEVELS:
            try:
                transistors[level] = check_im3.figures("im3", TYPICAL, changes=(("tone", level),), needed=["im3_dbc"])["im3_dbc"]
            except runs.Failure as error:
                report.fail(error)
    with (WORK / "levels.csv").open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["tone_v", "model_im3_dbc", "transistor_im3_dbc"])
        for level, im3 in levels:
            writer.writerow([level, f"{im3:.2f}", f"{transistors[level]:.2f}" if level in transistors else ""])
    report.table(f"IM3 against the level of each tone, {TYPICAL}, code {code} (tones at 2.0 and 2.2 MHz, 5 us record)",
                 ["Tone (V, differential amplitude)", "Tone (mVpp)", "Model (dBc)", "Transistors, im3 bench (dBc)"],
                 [[level, 2000 * level, im3, transistors.get(level, "not run")] for level, im3 in levels])
    for name, pairs in (("Model", levels), ("Transistors", sorted(transistors.items()))):
        if not pairs:
            continue
        at_limit = level_at([level for level, _ in pairs], [im3 for _, im3 in pairs], LIMIT_DBC)
        report.text(f"{name}: IM3 reaches {LIMIT_DBC:g} dBc at {2000 * at_limit:.0f} mVpp differential a tone"
                    " (interpolated on a log scale of the level)"
                    if math.isfinite(at_limit) else f"{name}: IM3 does not cross {LIMIT_DBC:g} dBc between the levels run")
    try:
        time, v = two_tone(folder, code, SPECIFIED, "tones_long", LONG[1])
        frequency, power = spectrum(time, v, *LONG)
        keep = frequency <= 20e6
        with (WORK / "spectrum.csv").open("w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["frequency_mhz", "power_dbc"])
            writer.writerows([f"{f / 1e6:.5f}", f"{p:.2f}"] for f, p in zip(frequency[keep], power[keep]))
        report.text(f"Long two-tone record ({(LONG[1] - LONG[0]) * 1e6:.0f} us, {2000 * SPECIFIED:.0f} mVpp a tone): "
                    f"IM3 {tones.im3_coherent_dbc(time, v, *TONES, *LONG):.2f} dBc; spectrum in {runs.shown(WORK / 'spectrum.csv')}")
    except (Failed, ValueError, raw.RawFileError) as error:
        report.fail(f"long two-tone record: {error}")

    try:
        frequency, density = noise(folder, code)
        with (WORK / "noise.csv").open("w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["frequency_hz", "input_nv_per_rthz"])
            writer.writerows([f"{f:.6g}", f"{1e9 * d:.4f}"] for f, d in zip(frequency, density))
        spots = [1e4, 1e5, 1e6, 1e7]
        rows = [[f"{f / 1e3:g} kHz", 1e9 * float(np.interp(math.log(f), np.log(frequency), density))] for f in spots]
        report.table(f"Model input-referred noise density, {TYPICAL}, code {code}", ["Frequency", "nV/rtHz"], rows)
        model_uv = integrated_uvrms(frequency, density, NOISE_BAND)
        line = f"Model noise, 10 kHz to 10 MHz: {model_uv:.1f} uVrms"
        if check_noise in simulations:
            try:
                line += f"; transistors (noise bench, extracted core): {check_noise.figures('noise', TYPICAL, needed=['in_uvrms'])['in_uvrms']:.1f} uVrms"
            except runs.Failure as error:
                report.fail(error)
        report.text(line)
    except (Failed, ValueError, raw.RawFileError) as error:
        report.fail(f"noise: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--model-only", action="store_true", help="leave out the transistor runs beside the model")
    options = parser.parse_args()
    runs.main(lambda report: body(report, options), "model-runs")


if __name__ == "__main__":
    main()
