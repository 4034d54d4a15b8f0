import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from sar_model import BITS, CYCLES_PER_BIT, DONE_EDGE, RESET_CODE, START_CYCLES, expected_cycles, nearest_codes

PERIOD_NS = 100
FIXED_UNITS = 30.0                 # replica capacitance at code 0, in bank units
REFERENCE_MV = 314.0               # ramp at the target over one clock period
REPLICA_OFFSET_MV = 8.0            # transconductor offset over half a window, cancelled by chop
COMPARE_DELAY_NS = 1
HOLD_CYCLES = 6
SEED = 20261224

OUTPUTS = ("code", "preset", "window", "chop", "strobe_en", "done")
RESET_STATE = dict(code=RESET_CODE, preset=1, window=0, chop=0, strobe_en=0, done=0)
RESULTS = Path(os.environ.get("SAR_RESULTS", "sar_results.json"))


# TALLY
class Tally:
    def __init__(self, test):
        self.test = test
        self.groups = {}

    def check(self, group, passed, message):
        entry = self.groups.setdefault(group, {"checks": 0, "failures": 0, "first": []})
        entry["checks"] += 1
        if not passed:
            entry["failures"] += 1
            if len(entry["first"]) < 5:
                entry["first"].append(message)
        return passed

    def save(self):
        stored = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
        stored[self.test] = self.groups
        RESULTS.write_text(json.dumps(stored, indent=1))


def sample(dut):
    """Output levels as integers, None where a bit is unknown."""
    levels = {}
    for name in OUTPUTS:
        try:
            levels[name] = int(getattr(dut, name).value)
        except ValueError:
            levels[name] = None
    return levels


def differences(seen, wanted, names):
    return [f"{name} {seen[name]} for {wanted[name]}" for name in names if seen[name] != wanted[name]]


# CLOCK
class Clock:
    """A 10 MHz clock that can be parked at either level and started again."""

    def __init__(self, signal):
        self.signal = signal
        self.level = 0
        self.ticking = True
        self.park_level = None

    async def run(self, half_periods):
        self.signal.value = 0
        for _ in range(half_periods):
            await Timer(PERIOD_NS // 2, unit="ns")
            if self.ticking:
                self.level ^= 1
                self.signal.value = self.level
                if self.level == self.park_level:
                    self.ticking = False

    def park(self, level):
        self.park_level = level
        if self.level == level:
            self.ticking = False

    def restart(self):
        self.park_level = None
        self.ticking = True


# REPLICA AND COMPARATOR
class Replica:
    """Replica integrator and StrongARM comparator, advanced half a clock period at a time.

    The replica bank carries no half unit, so the comparator sees C(code) - 1/2. The gain is
    set so that the ramp over one period equals the reference when that capacitance equals
    the target.
    """

    def __init__(self, dut, target, offset_mv=0.0, noise_mv=0.0, seed=SEED):
        self.dut = dut
        self.gain = REFERENCE_MV * target
        self.offset_mv = offset_mv
        self.noise_mv = noise_mv
        self.random = random.Random(seed)
        self.ramp = 0.0
        self.window_code = None
        self.code_moved = False
        self.drive(0)

    def advance(self, levels):
        if None in levels.values():
            self.ramp = math.nan
            return
        if levels["preset"]:
            self.ramp = 0.0
            self.window_code = None
            return
        if levels["window"]:
            code = levels["code"]
            if self.window_code is None:
                self.window_code = code
            elif code != self.window_code:
                self.code_moved = True
            sign = -1.0 if levels["chop"] else 1.0
            self.ramp += 0.5 * self.gain / (FIXED_UNITS + code - 0.5) + sign * REPLICA_OFFSET_MV

    async def strobe(self):
        draw = self.random.gauss(0.0, self.noise_mv) if self.noise_mv else 0.0
        decision = int(self.ramp + self.offset_mv + draw > REFERENCE_MV)
        await Timer(COMPARE_DELAY_NS, unit="ns")
        self.drive(decision)

    def drive(self, level):
        self.level = level
        self.dut.cmp.value = level


# ONE SEARCH
async def release(dut):
    await FallingEdge(dut.clk)
    await Timer(PERIOD_NS // 4, unit="ns")
    dut.rst_n.value = 1
    await ReadOnly()


async def search(dut, replica, hold=HOLD_CYCLES, stop_after=None, released=False):
    """Releases rst_n in a low half period (unless released already) and follows the search.

    Returns the outputs after each rising edge, the outputs after each falling edge and the
    comparator level at each rising edge. With stop_after = (edge, half), it returns early,
    after that rising edge (half 0) or the falling edge that follows it (half 1).
    """
    if released:
        await ReadOnly()
    else:
        await release(dut)
    after_rise, after_fall, cmp_at_edge = [sample(dut)], [], [replica.level]

    for edge in range(1, DONE_EDGE + hold + 1):
        await RisingEdge(dut.clk)
        before = sample(dut)
        replica.advance(before)
        cmp_at_edge.append(replica.level)
        if before["strobe_en"]:
            cocotb.start_soon(replica.strobe())
        await ReadOnly()
        after_rise.append(sample(dut))
        if stop_after == (edge, 0):
            break

        await FallingEdge(dut.clk)
        replica.advance(sample(dut))
        if edge > DONE_EDGE:
            replica.drive(1 - replica.level)
        await ReadOnly()
        after_fall.append(sample(dut))
        if stop_after == (edge, 1):
            break

    await Timer(1, unit="ns")
    return after_rise, after_fall, cmp_at_edge


def check_sequence(tally, label, record, replica, hold=HOLD_CYCLES):
    after_rise, after_fall, cmp_at_edge = record
    compare_edges = [START_CYCLES + CYCLES_PER_BIT * (index + 1) for index in range(BITS)]
    decisions = [cmp_at_edge[edge] for edge in compare_edges]
    wanted = expected_cycles(decisions, hold)
    names = [name for name in OUTPUTS if name != "chop"]
    faults = []

    for edge, seen in enumerate(after_rise):
        chop = dict(chop=wanted[edge - 1]["window"] if edge else 0)
        faults += [f"edge {edge}: {text}" for text in differences(seen, wanted[edge], names)]
        faults += [f"edge {edge}: {text}" for text in differences(seen, chop, ["chop"])]
    for index, seen in enumerate(after_fall):
        edge = index + 1
        held = dict(wanted[edge], chop=wanted[edge]["window"])
        faults += [f"falling edge after {edge}: {text}" for text in differences(seen, held, OUTPUTS)]
    if replica.code_moved:
        faults.append("the code moved inside the window")

    tally.check("sequence", not faults, f"{label}: " + "; ".join(faults[:3]))
    return after_rise[-1]["code"]


async def start(dut, half_periods):
    dut.rst_n.value = 0
    dut.cmp.value = 0
    clock = Clock(dut.clk)
    cocotb.start_soon(clock.run(half_periods))
    await Timer(PERIOD_NS, unit="ns")
    return clock


async def assert_reset(dut, tally, label, cycles=1):
    dut.rst_n.value = 0
    await Timer(COMPARE_DELAY_NS, unit="ns")
    await ReadOnly()
    seen = sample(dut)
    tally.check("reset", seen == RESET_STATE, f"{label}: " + "; ".join(differences(seen, RESET_STATE, OUTPUTS)))
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen = sample(dut)
        tally.check("reset", seen == RESET_STATE,
                    f"{label}, held: " + "; ".join(differences(seen, RESET_STATE, OUTPUTS)))
    await Timer(1, unit="ns")


def sixteenths(first, last):
    return [FIXED_UNITS + step / 16 for step in range(16 * first, 16 * last + 1)]


def clean_slack(offset_mv):
    """Distance margin that the comparator offset blurs between two neighbouring codes."""
    largest = FIXED_UNITS + (1 << BITS)
    return 2 * largest * abs(offset_mv) / (REFERENCE_MV - abs(offset_mv)) + 1e-9


# TESTS
@cocotb.test()
async def target_sweep(dut):
    """Every target from one unit below the bank to one above it, in 1/16-LSB steps."""
    tally = Tally("target_sweep")
    offset_mv = 0.05
    targets = sixteenths(-1, (1 << BITS))
    clock = await start(dut, 2 * 40 * len(targets))

    for target in targets:
        replica = Replica(dut, target, offset_mv=offset_mv)
        await assert_reset(dut, tally, f"before target {target}")
        record = await search(dut, replica)
        code = check_sequence(tally, f"target {target}", record, replica)
        wanted = nearest_codes(target, FIXED_UNITS, slack=clean_slack(offset_mv))
        tally.check("code", code in wanted, f"target {target}: code {code}, nearest {wanted}")

    clock.park(0)
    tally.save()


@cocotb.test()
async def noisy_sweep(dut):
    """Comparator offset and noise from a fixed seed: the code stays within one LSB."""
    tally = Tally("noisy_sweep")
    targets = [FIXED_UNITS + step / 4 for step in range(0, 4 * ((1 << BITS) - 1) + 1)]
    clock = await start(dut, 2 * 40 * len(targets))

    for index, target in enumerate(targets):
        replica = Replica(dut, target, offset_mv=0.8, noise_mv=0.5, seed=SEED + index)
        await assert_reset(dut, tally, f"before noisy target {target}")
        record = await search(dut, replica)
        code = check_sequence(tally, f"noisy target {target}", record, replica)
        nearest = nearest_codes(target, FIXED_UNITS)
        tally.check("noisy_code", min(abs(code - each) for each in nearest) <= 1,
                    f"noisy target {target}: code {code}, nearest {nearest}")

    clock.park(0)
    tally.save()


@cocotb.test()
async def reset_in_search(dut):
    """rst_n falls after every edge of a search, and the next search ends on the right code."""
    tally = Tally("reset_in_search")
    first, second = FIXED_UNITS + 41.3, FIXED_UNITS + 12.7
    points = [(edge, half) for edge in range(1, DONE_EDGE + 2) for half in (0, 1)]
    clock = await start(dut, 2 * 60 * len(points))

    for edge, half in points:
        label = f"reset after edge {edge}" + (" and the falling edge" if half else "")
        await assert_reset(dut, tally, "start")
        await search(dut, Replica(dut, first), stop_after=(edge, half))
        await Timer(PERIOD_NS // 5, unit="ns")

        # A pulse shorter than a half period must act at once as well.
        replica = Replica(dut, second)
        short = bool(edge % 2)
        if short:
            dut.rst_n.value = 0
            await Timer(PERIOD_NS // 10, unit="ns")
            await ReadOnly()
            seen = sample(dut)
            tally.check("reset", seen == RESET_STATE,
                        f"{label}, short pulse: " + "; ".join(differences(seen, RESET_STATE, OUTPUTS)))
            await Timer(1, unit="ns")
            dut.rst_n.value = 1
        else:
            await assert_reset(dut, tally, label, cycles=2)

        record = await search(dut, replica, released=short)
        code = check_sequence(tally, f"{label}, next search", record, replica)
        wanted = nearest_codes(second, FIXED_UNITS)
        tally.check("code", code in wanted, f"{label}: next search ended on {code}, nearest {wanted}")

    clock.park(0)
    tally.save()


@cocotb.test()
async def clock_stop(dut):
    """The clock stops after done, at either level, while cmp keeps moving: the outputs hold."""
    tally = Tally("clock_stop")
    target = FIXED_UNITS + 27.4
    clock = await start(dut, 2 * 400)

    for level in (0, 1):
        await assert_reset(dut, tally, f"before the stop at {level}")
        replica = Replica(dut, target)
        record = await search(dut, replica, hold=1)
        check_sequence(tally, f"stop at {level}", record, replica, hold=1)
        frozen = record[0][-1]
        clock.park(level)

        faults = []
        for step in range(60):
            replica.drive(step % 2)
            await Timer(PERIOD_NS * 2 // 3, unit="ns")
            await ReadOnly()
            faults += [f"after {step} steps: {text}" for text in differences(sample(dut), frozen, OUTPUTS)]
            await Timer(1, unit="ns")
        tally.check("clock_stop", not faults and frozen["done"] == 1,
                    f"stopped at {level}, done {frozen['done']}: " + "; ".join(faults[:3]))

        # Started again, the frozen search still ignores the comparator.
        clock.restart()
        faults = []
        for step in range(8):
            await RisingEdge(dut.clk)
            await ReadOnly()
            faults += [f"cycle {step}: {text}" for text in differences(sample(dut), frozen, OUTPUTS)]
        tally.check("clock_stop", not faults, f"restarted after the stop at {level}: " + "; ".join(faults[:3]))
        await Timer(1, unit="ns")

    clock.park(0)
    tally.save()
