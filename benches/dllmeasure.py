"""DLL waveform measurements"""

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")
FINE_CODES = 8
FINE_UNITS = 16


class MeasureError(ValueError):
    """A waveform, edge list or code that cannot be measured."""


def _pattern(bits):
    return "".join(str(int(bit)) for bit in bits) + " (bit 0 first)"


def _as_trace(t, v, what="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{what}: time and value need one dimension and equal length, "
                           f"got shapes {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{what}: needs at least two samples, got {t.size}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{what}: holds a value that is not finite")
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"{what}: time does not increase")
    return t, v


def _as_edges(edges, what):
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"{what}: no edges")
    if not np.isfinite(edges).all():
        raise MeasureError(f"{what}: an edge time is not finite")
    if (np.diff(edges) <= 0).any():
        raise MeasureError(f"{what}: edge times do not increase")
    return edges


def _as_values(values, what):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{what}: no values")
    if not np.isfinite(values).all():
        raise MeasureError(f"{what}: a value is not finite")
    return values


def _as_bits(bits, what):
    bits = np.atleast_1d(np.asarray(bits))
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{what}: no bits")
    if not ((bits == 0) | (bits == 1)).all():
        raise MeasureError(f"{what}: holds values other than 0 and 1: {bits.tolist()}")
    return bits.astype(int)


def _positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} must be a positive number, got {value!r}")


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (t, v)}, one time and value column pair per name."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"need distinct vector names, got {names}")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read wrdata file ({error.strerror})") from error

    # Parse rows
    columns = 2 * len(names)
    rows = []
    line_numbers = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue

        # Skip the name header that wr_vecnames adds
        if not rows and fields[0] == "time" and len(fields) == columns:
            continue

        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns} "
                               f"for {len(names)} vectors")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-numeric value in {line.strip()!r}")
        rows.append(row)
        line_numbers.append(number)

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, a waveform needs at least two")

    # Split into vectors
    data = np.array(rows)
    waves = {}
    for index, name in enumerate(names):
        t = data[:, 2 * index]
        v = data[:, 2 * index + 1]
        stalled = np.flatnonzero(np.diff(t) <= 0)
        if stalled.size:
            number = line_numbers[stalled[0] + 1]
            raise MeasureError(f"{path}:{number}: time of {name} does not increase")
        waves[name] = (t, v)
    return waves


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, by linear interpolation."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, got {edge!r}")
    if not math.isfinite(level):
        raise MeasureError(f"level must be a finite number, got {level!r}")
    t, v = _as_trace(t, v)

    # Find sample pairs that straddle the level
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate inside each pair
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def diff_crossings(t, vp, vn, edge="rise"):
    """Times at which vp - vn crosses zero on the given edge."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise MeasureError(f"differential pair has unequal shapes {vp.shape} and {vn.shape}")
    return crossings(t, vp - vn, 0.0, edge)


def decode_thermometer(bits, tolerate=False):
    """Count of a thermometer code whose ones fill bit 0 upwards.

    With tolerate set, a broken pattern is not an error and the count is the number of ones.
    """
    bits = _as_bits(bits, "thermometer")
    count = int(bits.sum())
    if not tolerate and not bits[:count].all():
        raise MeasureError(f"not a thermometer code: {_pattern(bits)}")
    return count


def total_code(sel_bits, fine_bits):
    """Total code 8 k + f from the coarse sel thermometer (ones from bit k up) and fine_th."""
    sel = _as_bits(sel_bits, "sel")
    ones = np.flatnonzero(sel)
    if ones.size == 0:
        raise MeasureError("sel has no bit set, so no element turns the clock back")
    coarse = int(ones[0])
    if not sel[coarse:].all():
        raise MeasureError(f"sel is not set from bit {coarse} upwards: {_pattern(sel)}")

    try:
        fine = decode_thermometer(fine_bits)
    except MeasureError as error:
        raise MeasureError(f"fine_th: {error}") from None
    if fine > FINE_UNITS:
        raise MeasureError(f"fine_th has {fine} units on, the line has {FINE_UNITS}")
    return FINE_CODES * coarse + fine


def sample_bus(waves, names, times, threshold):
    """Bits of the named waveforms at each sample time, one row per time, bit 0 first."""
    if not math.isfinite(threshold):
        raise MeasureError(f"threshold must be a finite number, got {threshold!r}")
    names = list(names)
    if not names:
        raise MeasureError("no bus bits named")
    times = _as_values(times, "sample times")

    bits = np.empty((times.size, len(names)), dtype=int)
    for column, name in enumerate(names):
        if name not in waves:
            raise MeasureError(f"no waveform named {name!r}")
        t, v = _as_trace(*waves[name], what=name)

        # Refuse to extrapolate past the record
        if times.min() < t[0] or times.max() > t[-1]:
            raise MeasureError(f"{name}: sample times {times.min():.4g} to {times.max():.4g} s "
                               f"leave the record {t[0]:.4g} to {t[-1]:.4g} s")

        bits[:, column] = np.interp(times, t, v) >= threshold
    return bits


def phase_errors(t_ref_edges, t_out_edges, period):
    """Each output edge less its nearest reference edge, wrapped into (-T/2, T/2]; positive is late."""
    ref = _as_edges(t_ref_edges, "reference edges")
    out = _as_edges(t_out_edges, "output edges")
    _positive(period, "period")

    # Pair each output edge with its nearest reference edge
    after = np.searchsorted(ref, out)
    before_edge = ref[np.clip(after - 1, 0, ref.size - 1)]
    after_edge = ref[np.clip(after, 0, ref.size - 1)]
    nearest = np.where(out - before_edge <= after_edge - out, before_edge, after_edge)

    # Wrap edges that fall past either end of the reference record
    error = out - nearest
    return error - period * np.ceil(error / period - 0.5)


def lock_window(t, lock_v, threshold, hold_time):
    """First rise of lock and whether lock then stays high for hold_time.

    Returns (None, False) when lock never rises. held is False when lock drops within
    hold_time or when the record ends before hold_time has passed.
    """
    t, lock_v = _as_trace(t, lock_v, what="lock")
    _positive(hold_time, "hold_time")
    if lock_v[0] >= threshold:
        raise MeasureError("lock is already high at the first sample, so its rise cannot be timed")

    rises = crossings(t, lock_v, threshold, "rise")
    if rises.size == 0:
        return None, False
    t_lock = float(rises[0])

    # Check lock stays high over the whole hold time
    t_hold = t_lock + hold_time
    falls = crossings(t, lock_v, threshold, "fall")
    dropped = bool(((falls > t_lock) & (falls < t_hold)).any())
    return t_lock, bool(not dropped and t[-1] >= t_hold)


def mean_over_whole_periods(times, errors, t_start, period_len):
    """Mean of errors over the whole periods from t_start that the edge times cover.

    A period counts only when an edge at or after its end shows that the record reached it.
    """
    times, errors = _as_trace(times, errors, what="phase errors")
    _positive(period_len, "period_len")

    # Allow for rounding where an edge sits on a period boundary
    slack = 1e-6 * period_len
    periods = math.floor((times[-1] - t_start + slack) / period_len)
    if periods < 1:
        raise MeasureError(f"no whole period of {period_len:.4g} s between {t_start:.4g} s "
                           f"and the last edge at {times[-1]:.4g} s")

    t_end = t_start + periods * period_len
    inside = (times >= t_start - slack) & (times < t_end - slack)
    if not inside.any():
        raise MeasureError(f"no edge between {t_start:.4g} and {t_end:.4g} s")
    return float(errors[inside].mean())


def worst_edge_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = _as_values(errors, "edge errors")
    return float(errors[np.argmax(np.abs(errors))])


def mcd_code_error(c_load, codes_after_lock):
    """Distance in coarse steps between the loaded total code and the mean code after lock."""
    if not math.isfinite(c_load):
        raise MeasureError(f"loaded code must be a finite number, got {c_load!r}")
    codes = _as_values(codes_after_lock, "codes after lock")
    return abs(c_load - float(codes.mean())) / FINE_CODES


def _raw_header(blob, path):
    """Names and the data offset of an ngspice binary raw file."""
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' line, not an ngspice binary raw file "
                           f"or its header is not written yet")
    try:
        text = blob[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: header is not text") from None

    # Read the fields the data layout needs
    fields = {}
    lines = text.splitlines()
    for line in lines:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable or point count") from None

    # List the variables in file order
    try:
        start = lines.index("Variables:") + 1
    except ValueError:
        raise MeasureError(f"{path}: no variable list") from None
    names = []
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        name = parts[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path}: expected {count} variables starting with time, got {names}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated variable names")
    return names, points, marker + len("Binary:\n")


def read_raw(path, partial=False):
    """Read an ngspice binary raw file into {name: (t, v)}.

    Voltages are keyed by node name without v(). With partial set, a file that ngspice is
    still writing (or was stopped while writing) is read up to its last whole point.
    """
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from error
    names, points, offset = _raw_header(blob, path)

    # Count whole points in the data
    width = 8 * len(names)
    whole = (len(blob) - offset) // width
    if not partial:
        if points != whole or (len(blob) - offset) % width:
            raise MeasureError(f"{path}: header gives {points} points, data holds "
                               f"{(len(blob) - offset) / width:.2f}; the run did not finish")
    if whole < 2:
        raise MeasureError(f"{path}: {whole} points, a waveform needs at least two")

    data = np.frombuffer(blob, dtype="<f8", count=whole * len(names), offset=offset)
    data = data.reshape(whole, len(names))
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: holds a value that is not finite")
    t = data[:, 0].copy()
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"{path}: time does not increase")
    return {name: (t, data[:, index].copy()) for index, name in enumerate(names) if index}


def raw_progress(path):
    """Time of the last whole point of a raw file being written, or None before the first."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            head = handle.read(1 << 16)
            names, _, offset = _raw_header(head, path)
            size = handle.seek(0, 2)
            whole = (size - offset) // (8 * len(names))
            if whole < 1:
                return None
            handle.seek(offset + (whole - 1) * 8 * len(names))
            return float(np.frombuffer(handle.read(8), dtype="<f8")[0])
    except OSError:
        return None
    except MeasureError:
        return None


def follow(t_from, t_to, limit, what="edge"):
    """For each edge of t_from, the first edge of t_to after it and within limit."""
    start = _as_edges(t_from, f"{what}: start edges")
    ends = np.atleast_1d(np.asarray(t_to, dtype=float))
    _positive(limit, "limit")
    index = np.searchsorted(ends, start, side="right")
    if (index >= ends.size).any():
        missing = start[index >= ends.size][0]
        raise MeasureError(f"{what}: no edge follows the one at {missing:.6g} s")
    found = ends[index]
    late = found - start > limit
    if late.any():
        raise MeasureError(f"{what}: the edge at {start[late][0]:.6g} s has none within "
                           f"{limit:.3g} s after it")
    return found


def element_delay(tap_times):
    """Mean delay of one element, the slope of tap crossing time against tap index."""
    times = _as_values(tap_times, "tap times")
    if times.size < 3:
        raise MeasureError(f"tap times: {times.size} taps, at least three are needed")
    if (np.diff(times) <= 0).any():
        raise MeasureError("tap times: taps do not switch in order")
    index = np.arange(times.size)
    slope, _ = np.polyfit(index, times, 1)
    return float(slope)


def leading_ones(bits):
    """Number of ones from bit 0 up to the first zero."""
    bits = _as_bits(bits, "bits")
    zeros = np.flatnonzero(bits == 0)
    return int(zeros[0]) if zeros.size else int(bits.size)


def count_offset(spacings, counts, element, size=32):
    """Bounds (low, high] on the offset of an array that counts floor((spacing - offset) / element).

    Each spacing and its count bound the offset to one element width. A count of 0 or of size
    bounds it on one side only.
    """
    spacings = _as_values(spacings, "spacings")
    counts = _as_values(counts, "counts")
    if spacings.shape != counts.shape:
        raise MeasureError(f"{spacings.size} spacings and {counts.size} counts")
    _positive(element, "element")
    if ((counts < 0) | (counts > size) | (counts != np.round(counts))).any():
        raise MeasureError(f"counts must be whole numbers from 0 to {size}: {counts.tolist()}")

    # Intersect the bound each measurement gives
    low = np.where(counts < size, spacings - (counts + 1) * element, -np.inf).max()
    high = np.where(counts > 0, spacings - counts * element, np.inf).min()
    if not low < high:
        raise MeasureError(f"the counts {counts.astype(int).tolist()} at spacings "
                           f"{np.round(spacings * 1e12, 2).tolist()} ps agree on no offset for "
                           f"an element of {element * 1e12:.2f} ps")
    if not (np.isfinite(low) and np.isfinite(high)):
        raise MeasureError(f"the counts {counts.astype(int).tolist()} bound the offset on one "
                           f"side only")
    return float(low), float(high)


def nearest_cycles(t_ref_edges, t_edges):
    """Index of the reference edge nearest each edge, the first reference edge being 0."""
    ref = _as_edges(t_ref_edges, "reference edges")
    edges = _as_edges(t_edges, "edges")
    if ref.size < 2:
        raise MeasureError("reference edges: at least two are needed")
    after = np.clip(np.searchsorted(ref, edges), 1, ref.size - 1)
    before = after - 1
    return np.where(edges - ref[before] <= ref[after] - edges, before, after)


def first_reversal(update_cycles, codes, start_code):
    """Cycle of the first update that moves the code against its first move."""
    cycles = _as_values(update_cycles, "update cycles")
    codes = _as_values(codes, "codes")
    if cycles.shape != codes.shape:
        raise MeasureError(f"{cycles.size} update cycles and {codes.size} codes")
    if (np.diff(cycles) <= 0).any():
        raise MeasureError("update cycles do not increase")
    moves = np.diff(np.concatenate(([float(start_code)], codes)))
    moved = np.flatnonzero(moves)
    if moved.size == 0:
        raise MeasureError(f"the code never moved from {start_code}")
    direction = np.sign(moves[moved[0]])
    against = np.flatnonzero(np.sign(moves) == -direction)
    if against.size == 0:
        raise MeasureError("the code never reversed")
    return float(cycles[against[0]])


def settling_area(edge_cycles, errors, final, start, end):
    """Sum of |error - final| over the edges of cycles start to end, one cycle each."""
    cycles = _as_values(edge_cycles, "edge cycles")
    errors = _as_values(errors, "edge errors")
    if cycles.shape != errors.shape:
        raise MeasureError(f"{cycles.size} edge cycles and {errors.size} errors")
    if not (math.isfinite(final) and math.isfinite(start) and math.isfinite(end)):
        raise MeasureError("final error and window must be finite")
    if not start < end:
        raise MeasureError(f"window from cycle {start} to {end} is empty")
    inside = (cycles >= start) & (cycles < end)
    if not inside.any():
        raise MeasureError(f"no edge between cycles {start} and {end}")
    return float(np.abs(errors[inside] - final).sum())


def relative_difference(value, reference):
    """|value - reference| over |reference|, in percent."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise MeasureError(f"values must be finite, got {value!r} and {reference!r}")
    if reference == 0:
        raise MeasureError("the reference value is zero")
    return abs(value - reference) / abs(reference) * 100.0


class OutsideWindow(MeasureError):
    """A phase ramp whose decisions never turned; side is +1 when every decision was early."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def ramp_balance(errors, late):
    """Phase error at which a ramp's decisions turn from early to late.

    errors is the phase error of each cycle of a ramp that grows later, and late the decision
    taken at that cycle. The balance is the middle of the last early and the first late cycle.
    """
    errors = _as_values(errors, "ramp errors")
    late = _as_bits(late, "ramp decisions")
    if errors.shape != late.shape:
        raise MeasureError(f"{errors.size} ramp errors and {late.size} decisions")
    if errors.size < 2:
        raise MeasureError("a ramp needs at least two cycles")
    if (np.diff(errors) <= 0).any():
        raise MeasureError("ramp errors do not grow from cycle to cycle")

    # Bracket the turn
    if not late.any():
        raise OutsideWindow(f"every decision was early up to {errors[-1] * 1e12:+.2f} ps", +1)
    if late.all():
        raise OutsideWindow(f"every decision was late from {errors[0] * 1e12:+.2f} ps", -1)
    turns = np.flatnonzero(np.diff(late) != 0)
    if turns.size != 1:
        raise MeasureError(f"decisions turn {turns.size} times over the ramp: {_pattern(late)}")
    if late[0] != 0:
        raise MeasureError(f"decisions run late first, then early: {_pattern(late)}")
    return float((errors[turns[0]] + errors[turns[0] + 1]) / 2)


def code_errors(edge_times, errors, update_times, codes, guard):
    """Mean phase error of the edges under each code.

    An edge belongs to the code of the last update at least guard before it, and edges within
    guard of an update are left out, since the new code reaches the line over a cycle or two.
    """
    edges = _as_edges(edge_times, "output edges")
    errors = _as_values(errors, "edge errors")
    updates = _as_edges(update_times, "update times")
    codes = _as_values(codes, "codes")
    if edges.shape != errors.shape:
        raise MeasureError(f"{edges.size} output edges and {errors.size} errors")
    if updates.shape != codes.shape:
        raise MeasureError(f"{updates.size} update times and {codes.size} codes")
    if not (math.isfinite(guard) and guard >= 0):
        raise MeasureError(f"guard must be a number of seconds, got {guard!r}")

    # Group each update's edges under its code
    sums = {}
    for k, t_update in enumerate(updates):
        t_next = updates[k + 1] if k + 1 < updates.size else math.inf
        inside = (edges >= t_update + guard) & (edges < t_next)
        if t_next < math.inf or inside.any():
            code = int(round(codes[k]))
            total, count = sums.get(code, (0.0, 0))
            sums[code] = (total + errors[inside].sum(), count + int(inside.sum()))
    grid = {code: total / count for code, (total, count) in sums.items() if count}
    if not grid:
        raise MeasureError("no edge lies under any code")
    return grid


def dither_grid(grid):
    """Lower dither code, its error and the step, from the errors of exactly two adjacent codes."""
    if len(grid) != 2:
        raise MeasureError(f"the loop held {len(grid)} codes ({sorted(grid)}), two adjacent codes "
                           f"are needed")
    low, high = sorted(grid)
    if high != low + 1:
        raise MeasureError(f"the loop held codes {low} and {high}, which are not adjacent")
    step = grid[high] - grid[low]
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"code {high} is not later than code {low} "
                           f"({grid[low] * 1e12:+.2f} and {grid[high] * 1e12:+.2f} ps)")
    return low, float(grid[low]), float(step)


def seed_phase_error(loop_error, low_code, low_error, step, matched_balance, shift, forward):
    """Phase error and lower dither code of a seed whose balance moved by shift.

    shift is the seed's phase error at the detector's balance less the matched one, and forward
    the part of it that the seed's receiver and output buffer add to every code (their delays
    less the matched ones). Only the rest moves the balance along the line, so only the rest
    moves the dither pair. The matched balance is placed between the loop's two dither codes,
    clamped to that gap, the seed dithers on the pair of codes around its moved balance, and its
    error is the loop's matched error moved by whole codes and by the forward part.
    """
    for value, what in ((loop_error, "loop error"), (low_error, "error of the lower code"),
                        (matched_balance, "matched balance"), (shift, "shift"),
                        (forward, "forward shift")):
        if not math.isfinite(value):
            raise MeasureError(f"{what} is not finite: {value!r}")
    _positive(step, "step")
    position = min(max((matched_balance - low_error) / step, 0.0), math.nextafter(1.0, 0.0))
    moved = math.floor(position + (shift - forward) / step)
    return loop_error + moved * step + forward, int(low_code) + moved


def format_params(values, title):
    """Text of a parameter file: a title comment, then one name = value line each."""
    lines = [f"# {title}"]
    for name, value in values.items():
        if isinstance(value, str):
            if not value or any(ch.isspace() or ch == "#" for ch in value):
                raise MeasureError(f"{name}: text value {value!r} must be one word")
            lines.append(f"{name} = {value}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {value!r}")
        lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines) + "\n"
