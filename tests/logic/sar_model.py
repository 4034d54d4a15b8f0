import math

BITS = 6
RESET_CODE = 1 << (BITS - 1)
START_CYCLES = 2
CYCLES_PER_BIT = 3
DONE_EDGE = START_CYCLES + CYCLES_PER_BIT * BITS


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def nearest_codes(target, fixed, slack=0.0, bits=BITS):
    """Codes whose bank capacitance fixed + code lies nearest to target, all in units.

    Every code within slack of the best distance is returned as well, in rising order, so an
    exact tie (or a tie blurred by a known comparator offset) gives both neighbours.
    """
    target = _finite("target", target)
    fixed = _finite("fixed", fixed)
    slack = _finite("slack", slack)
    if slack < 0:
        raise ValueError(f"slack must not be negative, not {slack}")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")
    distances = [abs(fixed + code - target) for code in range(1 << bits)]
    best = min(distances)
    return tuple(code for code, distance in enumerate(distances) if distance <= best + slack)


def expected_cycles(decisions, hold=0):
    """Outputs of cal_sar after each rising edge that follows the release of rst_n.

    Entry n holds code, preset, window, strobe_en and done after edge n (entry 0 is the state
    before the first edge). decisions are the comparator levels at the six compare edges, top
    bit first. chop after the falling edge that follows edge n equals window of entry n.
    """
    decisions = list(decisions)
    if len(decisions) != BITS or any(value not in (0, 1) or isinstance(value, float) for value in decisions):
        raise ValueError(f"decisions must be {BITS} levels of 0 or 1, not {decisions!r}")
    if isinstance(hold, bool) or not isinstance(hold, int) or hold < 0:
        raise ValueError(f"hold must be a count of cycles, not {hold!r}")

    state = dict(code=RESET_CODE, preset=1, window=0, strobe_en=0, done=0)
    states = [dict(state) for _ in range(START_CYCLES + 1)]

    for index, keep in enumerate(decisions):
        bit = BITS - 1 - index

        # PRESET, INTEGRATE, COMPARE
        state.update(preset=0, window=1, strobe_en=1)
        states.append(dict(state))
        state.update(window=0, strobe_en=0)
        states.append(dict(state))
        code = state["code"]
        if not keep:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
        state.update(preset=1, code=code, done=int(bit == 0))
        states.append(dict(state))

    states += [dict(state) for _ in range(hold)]
    return states


def code_of(decisions):
    """The code that a search with these comparator levels ends on."""
    return expected_cycles(decisions)[-1]["code"]
