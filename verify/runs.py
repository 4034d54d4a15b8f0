import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "verify/long.toml"
RESULTS = ROOT / "build" / "verify"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CHANGE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class Failure(Exception):
    """A run that failed, or a figure that a table needs and no run left."""


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def folder_name(corner, changes=(), sample=None):
    """The run folder that signoff sim gives a corner, its --at values and a sample."""
    words = [corner, *(f"{name}={float(value)}" for name, value in sorted(changes)), *([f"sample {sample}"] if sample else [])]
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


# VALUES LEFT BY SIGNOFF SIM

@dataclass(frozen=True)
class Value:
    """One line of spec/values.csv: a row's figure at a corner, its --at values and a sample."""

    row: str
    corner: str
    changes: tuple
    sample: int
    statistic: str
    value: float
    unit: str
    netlist: str

    def at(self, corner, changes=(), sample=None):
        """Whether this value belongs to that corner, --at values and sample."""
        wanted = sorted((name, float(value)) for name, value in changes)
        return (self.corner == corner and self.sample == sample and self.statistic == ""
                and len(wanted) == len(self.changes)
                and all(name == have and math.isclose(value, held, rel_tol=1e-9, abs_tol=1e-15)
                        for (name, value), (have, held) in zip(wanted, self.changes)))


def where_of(text):
    """(corner, sorted --at values, sample or None, statistic) from values.csv's where column.

    'ss_0c_1v14 code=14.0 ref_cm=-0.05 sample 3' or 'tt_27c_1v20, sigma of 30 samples'.
    ValueError for any other form.
    """
    place, _, statistic = text.partition(", ")
    words = place.split()
    if not words or "=" in words[0]:
        raise ValueError(f"no corner in {text!r}")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise ValueError(f"sample {words[-1]!r} in {text!r} is not a count")
        sample, words = int(words[-1]), words[:-2]
    changes = []
    for word in words[1:]:
        match = CHANGE.match(word)
        if not match:
            raise ValueError(f"{word!r} in {text!r} is not NAME=VALUE")
        changes.append((match[1], float(match[2])))
    return words[0], tuple(sorted(changes)), sample, statistic.strip()


def read_values(path):
    """Every line of a values.csv as a Value. Failure for a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{shown(path)} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise Failure(f"{shown(path)}: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise Failure(f"{shown(path)}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        try:
            corner, changes, sample, statistic = where_of(where)
            number_value = float(value)
        except ValueError as error:
            raise Failure(f"{shown(path)}, line {number}: {error}") from None
        if not math.isfinite(number_value):
            raise Failure(f"{shown(path)}, line {number}: {value!r} is not a finite number")
        found.append(Value(row, corner, changes, sample, statistic, number_value, unit, netlist))
    return found


def read_statuses(path):
    """{row's label: status} from the table.md that signoff sim leaves beside values.csv."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{shown(path)} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-: "):
        raise Failure(f"{shown(path)}: not a table of {', '.join(TABLE_HEADER)}")
    statuses = {}
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise Failure(f"{shown(path)}: a line has {len(line)} cells, not {len(TABLE_HEADER)}")
        statuses[line[0]] = line[-1]
    return statuses


@cache
def config_rows(config):
    """{figure: [row, ...]} of a configuration and the files it includes, each row a dict."""
    found, todo = {}, [ROOT / config]
    while todo:
        table = tomllib.loads(todo.pop().read_text())
        todo += [ROOT / table["include"]] if "include" in table else []
        for row in table.get("spec", []):
            found.setdefault(row["figure"], []).append(row)
    return found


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
        return ROOT / "build" / "sim" / f"verify_{self.name}"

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

    def values(self):
        """Every value of spec/values.csv, read once."""
        if not hasattr(self, "_values"):
            self._values = read_values(self.out / "spec" / "values.csv")
        return self._values

    def figures(self, bench, corner, changes=None, sample=None, needed=()):
        """{name: value} of the bench's figures that rows of the configuration read, at one run.

        A row with samples holds the samples' figures and one without the nominal run's. Failure
        if a needed figure has no value there, which a failed run leaves.
        """
        changes = self.changes() if changes is None else changes
        rows = {row["name"]: figure.split(".", 1)[1] for figure, held in config_rows(self.config).items()
                if figure.split(".", 1)[0] == bench for row in held
                if ("samples" in row) == (sample is not None) and "statistic" not in row}
        found = {}
        for value in self.values():
            if value.row in rows and value.at(corner, changes, sample):
                found[rows[value.row]] = value.value
        if missing := [name for name in needed if name not in found]:
            where = " ".join([corner, *(f"{name}={value}" for name, value in changes), *([f"sample {sample}"] if sample else [])])
            raise Failure(f"{bench} at {where}: no value for {', '.join(missing)} in {shown(self.out / 'spec' / 'values.csv')}; "
                          f"see {shown(self.log)}")
        return found

    def statuses(self):
        """{row's label: status} as signoff sim judged them, from its spec/table.md."""
        return read_statuses(self.out / "spec" / "table.md")

    def check(self):
        """Failure unless the command ran and left its values.

        signoff sim exits 1 for a missed row, which is a result here, and for a run that failed,
        which shows as a figure with no value.
        """
        if self.returncode is None:
            raise Failure(f"{self.name} was not run")
        if self.returncode not in (0, 1):
            raise Failure(f"{self.name}: signoff sim exited {self.returncode}; see {shown(self.log)}")
        self.values()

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
