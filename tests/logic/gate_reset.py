import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def fail(message):
    print(f"gate_reset: {message}", file=sys.stderr)
    sys.exit(2)


def cell_models(work):
    library = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells, primitives = library / "sg13g2_stdcell.v", library / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            fail(f"missing cell models {path}")

    # Icarus 13 stops on the models' ifnone edge paths. Their delays are all zero and the
    # test runs without specify, so a run-time copy drops them.
    text, dropped = re.subn(r"\n[ \t]*ifnone[ \t]*\n[^\n]*", "", cells.read_text())
    if not dropped:
        fail(f"no ifnone paths found in {cells}; the models changed, check the copy")
    copy = work / "sg13g2_stdcell_icarus.v"
    copy.write_text(text)
    return [copy, primitives]


def main():
    parser = argparse.ArgumentParser(description="Gate-level reset test of cal_sar in Icarus.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/logic_reset"))
    args = parser.parse_args()

    if not args.netlist.is_file():
        fail(f"missing netlist {args.netlist}")
    args.work.mkdir(parents=True, exist_ok=True)
    work = args.work.resolve()
    sources = [HERE / "cal_sar_reset_tb.v", args.netlist.resolve(), *cell_models(work)]

    # BUILD AND RUN
    image = work / "cal_sar_reset.vvp"
    image.unlink(missing_ok=True)
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                               cwd=work, capture_output=True, text=True)
        if built.returncode or not image.is_file():
            fail(f"iverilog failed:\n{built.stdout}{built.stderr}")
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    except OSError as error:
        fail(str(error))
    (work / "cal_sar_reset.log").write_text(ran.stdout + ran.stderr)
    print(ran.stdout, end="")

    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", ran.stdout)
    if ran.returncode or len(found) != 1:
        fail(f"vvp returned {ran.returncode} and printed {len(found)} unknown counts:\n{ran.stderr}")
    sys.exit(1 if int(found[0]) else 0)


if __name__ == "__main__":
    main()
