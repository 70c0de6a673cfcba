import math
import re
from collections import namedtuple

TOP_CODE = 31
STEP_LINE = re.compile(r"step (\S+) (\S+) (\S+)")
POINT_LINE = re.compile(r"point (\S+)" + r" (\S+)" * 5)

# STATE CHECK
BIAS_LOW_V = 0.5
FOLLOW_MV = 30

# Levels print with six digits, and points lie a tenth of a volt or more apart.
LEVEL_TOLERANCE = 1e-3

Point = namedtuple("Point", "plot supply fast trim offset_mv bias_v")

# Lines that void a session. A singular first Newton pass or a failed dynamic gmin
# stepping still ends in a converged op when a later stepping completes, so only the end
# of ngspice's fallback chain counts: source stepping failed, after which the transient
# op may settle on any state.
FAILURES = re.compile(
    r"error|no such command|source stepping failed|transient op"
    r"|no convergence|iteration limit|timestep too small|aborted|fatal",
    re.IGNORECASE,
)


class TrimError(Exception):
    pass


# Markers around ngspice's listing of every device's mismatch parameters in one step.
DRAW_BEGIN = "mismatch draw begin"
DRAW_END = "mismatch draw end"


FALLBACK = re.compile(r"source stepping failed|transient op started|transient op finished successfully", re.IGNORECASE)


def fallback_only(found):
    """True when every failure line is ngspice's transient-op fallback and that fallback finished."""
    return (
        bool(found)
        and all(FALLBACK.search(line) for line in found)
        and any("finished successfully" in line.lower() for line in found)
    )


def failures(text):
    return [line for line in text.splitlines() if FAILURES.search(line)]


def matched_lines(text, word, pattern):
    """Each line that starts with WORD, with its groups; every such line must match PATTERN."""
    for line in text.splitlines():
        if not line.startswith(word + " "):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise TrimError(f"garbled {word} line: {line!r}")
        yield line.strip(), match.groups()


def parse_steps(text):
    """Offsets in mV by label, from lines 'step LABEL PLOT VALUE'; each step needs its own op plot."""
    offsets = {}
    plots = set()
    for _, (label, plot, value) in matched_lines(text, "step", STEP_LINE):
        if label in offsets:
            raise TrimError(f"step {label} printed twice")
        if plot in plots:
            raise TrimError(f"step {label} made no new operating point (plot {plot} again)")
        plots.add(plot)
        offsets[label] = number(f"step {label}", value)
    return offsets


def number(name, value):
    try:
        result = float(value)
    except ValueError:
        raise TrimError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise TrimError(f"{name}: {value!r} is not finite")
    return result


def parse_points(text):
    """Points of a session from lines 'point PLOT SUPPLY FAST TRIM OFFSET_MV BIAS_V'.

    SUPPLY, FAST and TRIM are the levels in V of the supply, the fast pin's drive and the drive
    of every set trim bit.

    An analysis that made no plot of its own leaves the previous one current, so its lines would
    repeat that plot's points. A plot that comes back after another one, or that prints one supply
    twice, is refused.
    """
    points = []
    finished = set()
    for line, (plot, *values) in matched_lines(text, "point", POINT_LINE):
        point = Point(plot, *(number(f"point line {line!r}", value) for value in values))
        if points and points[-1].plot != plot:
            finished.add(points[-1].plot)
        same_plot = [earlier for earlier in points if earlier.plot == plot]
        if plot in finished or any(abs(earlier.supply - point.supply) < LEVEL_TOLERANCE for earlier in same_plot):
            raise TrimError(f"point line {line!r}: plot {plot} printed again, so its analysis made no plot of its own")
        points.append(point)
    return points


def find_point(points, supply, fast, trim):
    """The one point at these levels, or None where the session printed none."""
    found = [
        point for point in points
        if all(abs(level - wanted) < LEVEL_TOLERANCE
               for level, wanted in ((point.supply, supply), (point.fast, fast), (point.trim, trim)))
    ]
    if len(found) > 1:
        raise TrimError(f"the point at {supply:g} V, fast pin {fast:g} V, trim {trim:g} V came {len(found)} times")
    return found[0] if found else None


def state_faults(bias_v, offset_mv):
    """Why an op does not show the running amplifier; empty when it does."""
    faults = []
    if not bias_v >= BIAS_LOW_V:
        faults.append("the bias line is down")
    if not abs(offset_mv) <= FOLLOW_MV:
        faults.append("the output does not follow the input")
    return faults


def mismatch_draw(text):
    """The listing between the draw markers; steps of one sample must print the same one."""
    lines = text.splitlines()
    if lines.count(DRAW_BEGIN) != 1 or lines.count(DRAW_END) != 1:
        raise TrimError("the step printed no single mismatch listing")
    listing = lines[lines.index(DRAW_BEGIN) + 1:lines.index(DRAW_END)]
    if not any(line.strip().startswith("delvto") for line in listing):
        raise TrimError("the mismatch listing holds no transistor")
    return "\n".join(listing)


def require(offsets, labels):
    missing = [label for label in labels if label not in offsets]
    if missing:
        raise TrimError("missing steps: " + ", ".join(missing))
    return [offsets[label] for label in labels]


def null_code(offset_low, offset_high):
    """Code, not rounded, where the line through the offsets at codes 0 and 31 crosses zero."""
    slope = (offset_high - offset_low) / TOP_CODE
    if slope == 0:
        raise TrimError("codes 0 and 31 give the same offset: the trim has no effect")
    return -offset_low / slope


def choose_code(fast_low, fast_high, slow_low, slow_high):
    """One code for both modes: midway between the two null codes, rounded half up, clamped."""
    target = (null_code(fast_low, fast_high) + null_code(slow_low, slow_high)) / 2
    return min(max(math.floor(target + 0.5), 0), TOP_CODE)


def untrimmed(offset_low, offset_high):
    # Codes 0 and 31 give -31 and +31 units, so their midpoint is the offset at zero trim current.
    return (offset_low + offset_high) / 2


def worst(offsets):
    magnitudes = [abs(offset) for offset in offsets]
    if not magnitudes:
        raise TrimError("no offsets to judge")
    return max(magnitudes)


def bits(code):
    """Pin levels trim4 (MSB) to trim0 as 0 or 1."""
    if not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise TrimError(f"code {code!r} is outside 0..{TOP_CODE}")
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]
