# =============================================================================
# fit.py  Delay and trim laws of the model from transistor runs
# =============================================================================
import math
import re

V1 = 1.0                    # V, reference overdrive of the delay law
COMPRESSION_LOW = -0.05     # 1/unit, keeps 1 + c k above 0.2 up to code 15.5
COMPRESSION_HIGH = 1.0      # 1/unit
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(value, what):
    """A finite real number, or ValueError naming what it should be."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return float(value)


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------

def read_all(text, name):
    """Every value printed as 'name = number', in order.

    A name that is missing, or a value that is not a number, raises ValueError.
    """
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"{name} was not printed")
    for value in found:
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"{name} is not a number: {value}")
    return [float(value) for value in found]


def read_figures(text, names):
    """The last value printed as 'name = number' for each name."""
    return {name: read_all(text, name)[-1] for name in names}


def read_decisions(text, count):
    """OUT and its delay in ns after each of count clock edges of the model.

    Lines read 'decision K OUT DELAY', with DELAY 'none' where OUT did not
    change. Every decision from 0 to count - 1 must be there exactly once.
    """
    decisions = {}
    for line in text.splitlines():
        if not line.startswith("decision"):
            continue
        fields = line.split()
        if len(fields) != 4 or not fields[1].isdigit() or fields[2] not in ("0", "1"):
            raise ValueError(f"garbled decision line: {line!r}")
        index = int(fields[1])
        if index in decisions:
            raise ValueError(f"decision {index} was printed twice")
        if fields[3] == "none":
            delay = None
        elif re.fullmatch(NUMBER, fields[3]):
            delay = float(fields[3])
        else:
            raise ValueError(f"garbled delay: {line!r}")
        decisions[index] = (int(fields[2]), delay)
    missing = [index for index in range(count) if index not in decisions]
    if missing:
        raise ValueError(f"decisions {missing} were not printed")
    return [decisions[index] for index in range(count)]


# -----------------------------------------------------------------------------
# Delay law, t_d = T0 + TAU ln(V1 / |v_od|)
# -----------------------------------------------------------------------------

def worse_edge(rise, fall, overdrives, offset):
    """One (|v_od|, delay) point for each overdrive, from its slower edge.

    rise and fall map each overdrive in V to the delay in ns of the decision
    at +v (OUT rises) and at -v (OUT falls). The overdrive of each edge is
    taken beyond the trip point, offset in V.
    """
    offset = number(offset, "offset")
    points = []
    for overdrive in overdrives:
        overdrive = number(overdrive, "overdrive")
        if overdrive not in rise or overdrive not in fall:
            raise ValueError(f"no delay at {overdrive * 1e3:g} mV")
        delay_rise = number(rise[overdrive], f"rising delay at {overdrive * 1e3:g} mV")
        delay_fall = number(fall[overdrive], f"falling delay at {overdrive * 1e3:g} mV")
        if delay_rise >= delay_fall:
            points.append((abs(overdrive - offset), delay_rise))
        else:
            points.append((abs(-overdrive - offset), delay_fall))
    return points


def delay_law(points):
    """T0 and TAU in ns by least squares of delay against ln(V1 / |v_od|).

    points holds (|v_od| in V, delay in ns) at three overdrives or more.
    """
    xs, ys = [], []
    for overdrive, delay in points:
        overdrive = number(overdrive, "overdrive")
        delay = number(delay, "delay")
        if overdrive <= 0:
            raise ValueError(f"overdrive {overdrive} V is not beyond the trip point")
        xs.append(math.log(V1 / overdrive))
        ys.append(delay)
    if len(set(xs)) < 3:
        raise ValueError("the delay law needs three distinct overdrives or more")

    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    tau = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    t0 = mean_y - tau * mean_x
    if tau <= 0:
        raise ValueError(f"the delay does not grow as the overdrive falls (tau {tau:.4g} ns)")
    return t0, tau


def delay_ns(t0, tau, overdrive):
    return t0 + tau * math.log(V1 / abs(overdrive))


# -----------------------------------------------------------------------------
# Trim law, v_trip = OFFSET + s f(k), f(k) = TRIM_STEP k / (1 + c k)
# -----------------------------------------------------------------------------

def trim_shape(code, compression):
    units = abs(code)
    return math.copysign(units / (1.0 + compression * units), code)


def trim_linear(points, compression):
    """OFFSET and TRIM_STEP for a given compression, and the squared error."""
    shapes = [trim_shape(code, compression) for code, _ in points]
    trips = [trip for _, trip in points]
    count = len(points)
    mean_shape = sum(shapes) / count
    mean_trip = sum(trips) / count
    spread = sum((shape - mean_shape) ** 2 for shape in shapes)
    step = sum((shape - mean_shape) * (trip - mean_trip) for shape, trip in zip(shapes, trips)) / spread
    offset = mean_trip - step * mean_shape
    error = sum((offset + step * shape - trip) ** 2 for shape, trip in zip(shapes, trips))
    return offset, step, error


def trim_law(points):
    """OFFSET (V), TRIM_STEP (V) and TRIM_COMPRESSION (1/unit) by least squares.

    points holds (signed code, trip point in V); a positive code has TRIM_S
    high. It needs four codes or more, with two magnitudes other than zero.
    """
    checked = []
    for code, trip in points:
        if isinstance(code, bool) or not isinstance(code, int) or abs(code) > 15:
            raise ValueError(f"trim code {code!r} is not an integer from -15 to 15")
        checked.append((code, number(trip, f"trip point at code {code}")))
    codes = [code for code, _ in checked]
    if len(set(codes)) != len(codes):
        raise ValueError("a trim code is given twice")
    if len(codes) < 4 or len({abs(code) for code in codes if code}) < 2:
        raise ValueError("the trim law needs four codes or more, with two magnitudes other than zero")

    # Coarse scan, then golden-section search around the best point
    grid = 2000
    candidates = [COMPRESSION_LOW + (COMPRESSION_HIGH - COMPRESSION_LOW) * index / grid
                  for index in range(grid + 1)]
    errors = [trim_linear(checked, compression)[2] for compression in candidates]
    best = min(range(len(candidates)), key=errors.__getitem__)
    if best in (0, grid):
        raise ValueError(f"the trim compression is outside {COMPRESSION_LOW} to {COMPRESSION_HIGH} per unit")

    low, high = candidates[best - 1], candidates[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if trim_linear(checked, left)[2] <= trim_linear(checked, right)[2]:
            high = right
        else:
            low = left
    compression = (low + high) / 2
    offset, step, _ = trim_linear(checked, compression)
    if step <= 0:
        raise ValueError(f"a positive code lowers the trip point (step {step * 1e3:.4g} mV)")
    return offset, step, compression


def trip_point(offset, step, compression, code):
    return offset + step * trim_shape(code, compression)
