import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "verify/long.toml"
RESULTS = ROOT / "build" / "verify"

FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")
SUMMARY = re.compile(r"^(\w+) (\S+.*?): (.*)$")
VALUE = r"\w+=[^,\s]+(?:\(sigma [^)]+\))?"
FIGURE_LIST = re.compile(rf"^{VALUE}(?:, {VALUE})*(?: and \d+ more)?$")
ROW = re.compile(r"^row (\w[\w.+-]*), ([^:]+): (.*)$")


class Failure(Exception):
    """A run that failed, or a figure that a table needs and no run printed."""


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def folder_name(corner, changes=(), sample=None):
    """The run folder that signoff sim gives a corner, its --at values and a sample."""
    words = [corner, *(f"{name}={float(value)}" for name, value in sorted(changes)), *([f"sample {sample}"] if sample else [])]
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


def read_figures(text):
    """{name: value} of the lines 'name = number' in a log, the last value of each name, as signoff reads them.

    A value that is not a number (a failed measure) is kept as nan, so that a table that needs it fails.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found


def summary_faults(text, benches):
    """The summary lines of signoff sim's output that report a failed run rather than figures."""
    faults = []
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match and match[1] in benches:
            figures = match[3]
            if not FIGURE_LIST.match(figures) or "=none" in figures:
                faults.append(line)
    return faults


def judged_rows(text):
    """[(row, status, detail)] from the 'row NAME, STATUS: ...' lines of signoff sim's output."""
    return [(match[1], match[2], match[3]) for match in map(ROW.match, text.splitlines()) if match]


@dataclass
class Simulation:
    """One signoff sim command: benches at some corners, with --at values and samples."""

    name: str
    benches: list
    corners: list
    samples: int = None
    at: dict = field(default_factory=dict)
    config: str = CONFIG
    output: str = ""
    returncode: int = None
    seconds: float = 0.0
    cores: int = None

    @property
    def out(self):
        return ROOT / "build" / "signoff" / f"verify_{self.name}"

    def command(self, cores):
        words = ["signoff", "sim", self.config, *self.benches, "--corner", ",".join(self.corners), "-j", str(cores), "--out", str(shown(self.out))]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        for name, values in self.at.items():
            words += ["--at", f"{name}=" + ",".join(map(str, values if isinstance(values, (list, tuple)) else [values]))]
        return words

    def runs(self):
        """The ngspice runs of this command: each corner and --at value, nominal and each sample."""
        values = 1
        for value in self.at.values():
            values *= len(value) if isinstance(value, (list, tuple)) else 1
        return len(self.corners) * values * (1 + (self.samples or 0))

    def changes(self):
        """The --at values of one run, where every name has a single value."""
        return tuple((name, values) for name, values in self.at.items() if not isinstance(values, (list, tuple)))

    def folder(self, bench, corner, changes=None, sample=None):
        changes = self.changes() if changes is None else changes
        return self.out / "spec" / bench / folder_name(corner, changes, sample)

    def figures(self, bench, corner, changes=None, sample=None, needed=()):
        """Figures of one run, read from its logs. Failure if the run left no log or lacks a needed figure."""
        folder = self.folder(bench, corner, changes, sample)
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
        if not logs:
            raise Failure(f"{bench} at {folder.name}: no log in {shown(folder)}")
        found = {}
        for log in logs:
            found |= read_figures(log.read_text(errors="replace"))
        if missing := [name for name in needed if not math.isfinite(found.get(name, math.nan))]:
            raise Failure(f"{bench} at {folder.name}: no number for {', '.join(missing)} in {shown(folder)}")
        return found

    def log_text(self, bench, corner, changes=None, sample=None, log="run.log"):
        path = self.folder(bench, corner, changes, sample) / log
        if not path.is_file():
            raise Failure(f"{bench}: {shown(path)} is missing")
        return path.read_text(errors="replace")

    def check(self):
        """Failure unless every run of this command gave its figures.

        signoff sim also exits 1 for a row that is missed, which is a result here and not a failure.
        """
        if self.returncode is None:
            raise Failure(f"{self.name} was not run")
        faults = summary_faults(self.output, self.benches)
        errors = [line for line in self.output.splitlines() if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback")]
        missed = [row for row in judged_rows(self.output) if row[1].startswith(("missed", "not measured"))]
        if faults or errors:
            raise Failure(f"{self.name}: " + "; ".join(faults + errors))
        if self.returncode not in (0, 1) or self.returncode == 1 and not missed:
            raise Failure(f"{self.name}: signoff sim exited {self.returncode} with no failed run or missed row shown; see {shown(self.log)}")
        if any(status.startswith("not measured") for _, status, _ in missed):
            raise Failure(f"{self.name}: " + "; ".join(f"row {name} {status}: {detail}" for name, status, detail in missed))

    @property
    def log(self):
        return RESULTS / "logs" / f"{self.name}.log"


def simulate(simulations, jobs=2):
    """Run signoff sim commands, at most jobs ngspice runs at once in all, and keep each output.

    Each command gets as many of the free cores as it has runs, so a long mismatch run is not
    left on one core beside short ones.
    """
    simulations = list(simulations)
    (RESULTS / "logs").mkdir(parents=True, exist_ok=True)
    waiting, running = list(simulations), []
    try:
        while waiting or running:
            free = jobs - sum(entry[0].cores for entry in running)
            while waiting and free > 0:
                simulation = waiting.pop(0)
                simulation.cores = min(free, simulation.runs())
                free -= simulation.cores
                words = simulation.command(simulation.cores)
                print("$ " + " ".join(words), flush=True)
                handle = simulation.log.open("w")
                running.append((simulation, subprocess.Popen(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT), handle, time.monotonic()))
            time.sleep(1)
            for entry in list(running):
                simulation, process, handle, start = entry
                if process.poll() is None:
                    continue
                handle.close()
                running.remove(entry)
                simulation.returncode, simulation.seconds = process.returncode, time.monotonic() - start
                simulation.output = simulation.log.read_text(errors="replace")
                print(simulation.output, end="", flush=True)
                print(f"[{simulation.name}: exit {process.returncode} after {simulation.seconds / 60:.1f} min]", flush=True)
    finally:
        # An interrupted target stops its own signoff commands, which stop their ngspice runs.
        for _, process, handle, _ in running:
            process.terminate()
            process.wait()
            handle.close()
    return simulations


class Report:
    """Tables of one target, printed and written to build/verify/TARGET.txt, with its failures."""

    def __init__(self, target):
        self.target, self.parts, self.failures, self.start = target, [], [], time.monotonic()
        self.parts.append(f"make {target}, run from {ROOT} on {time.strftime('%Y-%m-%d %H:%M')}\n")

    def text(self, words):
        self.parts.append(words.rstrip() + "\n")

    def commands(self, simulations):
        lines = [f"    {' '.join(simulation.command(simulation.cores or 1))}   ({simulation.seconds / 60:.1f} min, exit {simulation.returncode})"
                 for simulation in simulations]
        self.parts.append("Runs::\n\n" + "\n".join(lines) + "\n")

    def table(self, title, header, rows):
        """An RST simple table, so that it can be pasted into the results document."""
        cells = [[str(word) for word in header]] + [[format_cell(word) for word in row] for row in rows]
        widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
        rule = "  ".join("=" * width for width in widths)
        lines = [title, "-" * len(title), "", rule, "  ".join(word.ljust(width) for word, width in zip(cells[0], widths)).rstrip(), rule]
        lines += ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in cells[1:]]
        self.parts.append("\n".join(lines + [rule]) + "\n")

    def fail(self, error):
        self.failures.append(str(error))

    def finish(self):
        """Print and write the report; the exit code is 1 if anything failed."""
        minutes = (time.monotonic() - self.start) / 60
        if self.failures:
            self.parts.append("FAILED\n\n" + "\n".join(f"- {failure}" for failure in self.failures) + "\n")
        self.parts.append(f"Wall time {minutes:.1f} min.\n")
        text = "\n".join(self.parts)
        RESULTS.mkdir(parents=True, exist_ok=True)
        (RESULTS / f"{self.target}.txt").write_text(text)
        print("\n" + text, flush=True)
        return 1 if self.failures else 0


def format_cell(word):
    if isinstance(word, float):
        return f"{word:.4g}" if abs(word) >= 1e-3 or word == 0 else f"{word:.3e}"
    return str(word)


def corners_option(text, default):
    return [corner for corner in (text or default).split(",") if corner]


def main(body, target):
    report = Report(target)
    try:
        body(report)
    except (Failure, ValueError) as error:
        report.fail(error)
    sys.exit(report.finish())
