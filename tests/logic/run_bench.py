import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TESTS = ("target_sweep", "noisy_sweep", "reset_in_search", "clock_stop")


def fail(message):
    print(f"run_bench: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description="Self-checking cocotb bench of cal_sar in Icarus.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "cal_sar.sv")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic")
    args = parser.parse_args()

    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")
    if not args.rtl.is_file():
        fail(f"missing RTL {args.rtl}")

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    results, report = work / "sar_results.json", work / "results.xml"
    results.unlink(missing_ok=True)
    report.unlink(missing_ok=True)

    # BUILD AND RUN
    # Without the timescale, Icarus rejects the clock's precision.
    runner = get_runner("icarus")
    try:
        runner.build(sources=[args.rtl.resolve()], hdl_toplevel="cal_sar", build_dir=work / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
        runner.test(test_module="cal_sar_checks", hdl_toplevel="cal_sar", build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(report), timescale=("1ns", "1ps"),
                    extra_env={"SAR_RESULTS": str(results)}, log_file=work / "test.log")
    except (Exception, SystemExit) as error:
        fail(f"the simulation did not run ({error!r}); see {work}")

    # RESULTS
    # A test that raised, or one that left no tally, means the bench did not run.
    try:
        tests, crashed = get_results(report)
        stored = json.loads(results.read_text())
    except (RuntimeError, OSError, ValueError) as error:
        fail(f"no results ({error})")
    missing = [name for name in TESTS if name not in stored]
    if crashed or tests != len(TESTS) or missing:
        fail(f"{crashed} of {tests} tests crashed, no tally from {missing}; see {work / 'test.log'}")

    failures = 0
    for test in TESTS:
        for group, entry in stored[test].items():
            failures += entry["failures"]
            print(f"{test} {group}: {entry['failures']} of {entry['checks']} checks failed")
            for message in entry["first"]:
                print(f"    {message}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
