import argparse
import math
import sys

import numpy as np

CODES = 1024
THERMO_CELLS = 15
BINARY_BITS = 6
TAIL_FRACTION = 0.05


def _vector(values, name, size=None, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric vector") from error
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not a numeric vector")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if size is not None and array.size != size:
        raise ValueError(f"{name} must hold {size} values, got {array.size}")
    if array.size < minimum:
        raise ValueError(f"{name} must hold at least {minimum} values, got {array.size}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains values that are not finite")
    return array


def _scalar(value, name):
    if isinstance(value, (bool, np.bool_)) or value is None:
        raise ValueError(f"{name} must be a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite")
    return number


def max_abs(values):
    array = _vector(values, "values")
    return float(np.max(np.abs(array)))


def levels_from_elements(thermo, binary):
    thermo = _vector(thermo, "thermo", size=THERMO_CELLS)
    binary = _vector(binary, "binary", size=BINARY_BITS)
    codes = np.arange(CODES)

    thermo_sums = np.concatenate(([0.0], np.cumsum(thermo)))
    bits = (codes[:, None] >> np.arange(BINARY_BITS)) & 1
    return thermo_sums[codes >> BINARY_BITS] + bits @ binary


def inl_dnl(levels):
    levels = _vector(levels, "levels", size=CODES)
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if abs(lsb) <= 1e-12 * np.max(np.abs(levels)):
        raise ValueError("levels have no end-point span")

    # dividing by a signed lsb gives a falling transfer the same figures
    ideal = levels[0] + lsb * np.arange(CODES)
    inl = (levels - ideal) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl


def dnl_at(levels, code):
    """Signed DNL of the step from code - 1 to code."""
    if isinstance(code, (bool, np.bool_)) or int(code) != code or not 1 <= code < CODES:
        raise ValueError(f"code must be a whole number from 1 to {CODES - 1}, got {code!r}")
    return float(inl_dnl(levels)[1][int(code) - 1])


def saturation_margin(vsd, vdss):
    """Least Vsd - vdss over every probed device and operating point."""
    vsd = _vector(None if vsd is None else np.ravel(vsd), "vsd")
    vdss = _vector(None if vdss is None else np.ravel(vdss), "vdss", size=vsd.size)
    return float(np.min(vsd - vdss))


def zero_crossing(x, y):
    """Where y first changes sign along a rising x, from a cubic through the nearest four points."""
    x = _vector(x, "x", minimum=2)
    y = _vector(y, "y", size=x.size)
    if np.any(np.diff(x) <= 0.0):
        raise ValueError("x must increase strictly")
    changes = np.nonzero(np.signbit(y[:-1]) != np.signbit(y[1:]))[0]
    if changes.size == 0:
        raise ValueError(f"no zero crossing between {x[0]:g} and {x[-1]:g}")
    i = int(changes[0])
    if y[i] == 0.0:
        return float(x[i])
    start = min(max(i - 1, 0), max(x.size - 4, 0))
    points = slice(start, min(start + 4, x.size))
    scale = x[i + 1] - x[i]
    coefficients = np.polyfit((x[points] - x[i]) / scale, y[points], min(3, x[points].size - 1))
    roots = np.roots(coefficients)
    inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1.0 + 1e-9]
    if not inside:
        raise ValueError(f"no root of the fit between {x[i]:g} and {x[i + 1]:g}")
    return float(x[i] + scale * min(inside, key=lambda r: abs(r - 0.5)))


def line_fit(voltages, currents):
    """Offset and slope of a current against its output voltage, from two or more points."""
    voltages = _vector(voltages, "voltages", minimum=2)
    currents = _vector(currents, "currents", size=voltages.size)
    if np.ptp(voltages) <= 1e-6:
        raise ValueError("the points need two distinct output voltages")
    slope, offset = np.polyfit(voltages, currents, 1)
    return float(offset), float(slope)


def compose_levels(on_lines, off_currents, binary_table, binary_levels, scale=1.0, load=50.0):
    """Current into the loaded OUTP at every code, from element currents measured loaded.

    on_lines holds the offset and slope of each thermometer position's current into OUTP when
    steered there, against the OUTP voltage; off_currents what it leaks into OUTP when steered
    away. binary_table holds the binary segment's current into OUTP at its 64 codes, one row a
    thermometer level in binary_levels, and is interpolated between levels and scaled by
    scale. OUTP sits at load times its own current, which is solved for exactly, because
    every term is linear in it.
    """
    try:
        on_lines = np.asarray(on_lines, dtype=float)
        table = np.asarray(binary_table, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("on_lines and binary_table must be numeric") from error
    if on_lines.shape != (THERMO_CELLS, 2) or not np.all(np.isfinite(on_lines)):
        raise ValueError(f"on_lines must hold {THERMO_CELLS} finite (offset, slope) rows")
    off = _vector(off_currents, "off_currents", size=THERMO_CELLS)
    levels_at = _vector(binary_levels, "binary_levels")
    if table.shape != (levels_at.size, 2 ** BINARY_BITS) or not np.all(np.isfinite(table)):
        raise ValueError(f"binary_table must hold {levels_at.size} finite rows of {2 ** BINARY_BITS}")
    if np.any(np.diff(levels_at) <= 0) or levels_at[0] > 0 or levels_at[-1] < THERMO_CELLS:
        raise ValueError("binary_levels must rise and span 0 to 15")
    scale = _scalar(scale, "scale")
    load = _scalar(load, "load")
    if scale <= 0.0 or load < 0.0:
        raise ValueError("scale must be positive and load not negative")

    codes = np.arange(CODES)
    level, binary = codes >> BINARY_BITS, codes & (2 ** BINARY_BITS - 1)
    on = np.arange(THERMO_CELLS)[None, :] < level[:, None]
    fixed = np.where(on, on_lines[:, 0], off).sum(axis=1)
    slope = np.where(on, on_lines[:, 1], 0.0).sum(axis=1)
    segment = np.array([np.interp(m, levels_at, table[:, b]) for m, b in zip(level, binary)])
    return (fixed + scale * segment) / (1.0 - slope * load)


def sfdr_dbc(samples, cycles=13):
    samples = _vector(samples, "samples", minimum=8)
    count = samples.size
    cycles = _scalar(cycles, "cycles")
    if cycles != int(cycles):
        raise ValueError("cycles must be a whole number")
    cycles = int(cycles)
    if not 1 <= cycles < count // 2:
        raise ValueError(f"cycles must lie between 1 and {count // 2 - 1}, got {cycles}")

    spectrum = np.abs(np.fft.rfft(samples))
    # the Nyquist bin holds the whole tone, the others half of it
    if count % 2 == 0:
        spectrum[-1] /= 2.0
    fundamental = spectrum[cycles]
    if fundamental <= 0.0:
        raise ValueError("no signal at the fundamental bin")

    others = np.delete(spectrum[1:], cycles - 1)
    spur = float(np.max(others))
    if spur == 0.0:
        return math.inf
    return float(20.0 * np.log10(fundamental / spur))


def _fit(codes, samples):
    codes = _vector(codes, "codes", minimum=8)
    samples = _vector(samples, "samples", size=codes.size)
    if np.ptp(codes) == 0.0:
        raise ValueError("codes must not all be equal")
    basis = np.column_stack((codes, np.roll(codes, 1), np.ones(codes.size)))
    taps, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < 3:
        raise ValueError("the codes and their delayed copy are not independent, so no delay can be fitted")
    gain = taps[0] + taps[1]
    if abs(gain) * np.ptp(codes) <= 1e-9 * np.max(np.abs(samples)):
        raise ValueError("the samples do not follow the codes")
    return (samples - basis @ taps) / gain, samples / gain


def record_error(codes, samples):
    """Samples less a least-squares fit of gain, offset and one delay tap on the codes, in LSB.

    The record is taken as one period of a coherent tone, so the delay tap of the first sample
    is the last code. One LSB is the fit's gain at DC, the sum of its two taps.
    """
    return _fit(codes, samples)[0]


def _bins(values):
    """Complex amplitude of each bin up to Nyquist, so a cosine of amplitude A reads A."""
    spectrum = np.fft.rfft(values) * 2.0 / values.size
    spectrum[0] /= 2.0
    if values.size % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def _cycles(cycles, count):
    cycles = _scalar(cycles, "cycles")
    if cycles != int(cycles) or not 1 <= cycles < count // 2:
        raise ValueError(f"cycles must be a whole number from 1 to {count // 2 - 1}, got {cycles:g}")
    return int(cycles)


def error_spur(codes, samples, cycles):
    """Largest bin of the record error's spectrum against the tone, in dBc, and its bin.

    Every bin but DC counts, the tone's own included.
    """
    error, scaled = _fit(codes, samples)
    cycles = _cycles(cycles, error.size)
    tone = abs(_bins(scaled)[cycles])
    spectrum = np.abs(_bins(error))
    largest = int(np.argmax(spectrum[1:])) + 1
    if spectrum[largest] == 0.0:
        return -math.inf, largest
    return float(20.0 * np.log10(spectrum[largest] / tone)), largest


def harmonic(codes, samples, cycles, order):
    """The record error's component at a harmonic of the tone, in LSB, referred to the tone's phase.

    An error of A cos(order * (w n + phi) + theta) beside a tone cos(w n + phi) reads A exp(j theta),
    so the figure does not move with the record's delay.
    """
    error, scaled = _fit(codes, samples)
    count = error.size
    cycles = _cycles(cycles, count)
    if isinstance(order, (bool, np.bool_)) or int(order) != order or order < 2:
        raise ValueError(f"order must be a whole number of 2 or more, got {order!r}")
    alias = int(order) * cycles % count
    if alias == 0 or 2 * alias == count:
        raise ValueError(f"harmonic {order} of bin {cycles} falls on DC or Nyquist in {count} samples")
    n = np.arange(count)
    tone = _bins(scaled)[cycles]
    component = 2.0 / count * np.sum(error * np.exp(-2j * np.pi * order * cycles * n / count))
    return complex(component * np.exp(-1j * order * np.angle(tone)))


def record_figures(codes, samples, cycles, boundary):
    """The record error's figures: its largest bin, its second and third harmonics and one sample.

    boundary is the index of the first sample after the slot boundary.
    """
    error = record_error(codes, samples)
    if isinstance(boundary, (bool, np.bool_)) or int(boundary) != boundary or not 0 <= boundary < error.size:
        raise ValueError(f"boundary must be a sample index from 0 to {error.size - 1}, got {boundary!r}")
    spur, spur_bin = error_spur(codes, samples, cycles)
    figures = {"error_spur_dbc": spur, "error_spur_bin": spur_bin}
    for order in (2, 3):
        component = harmonic(codes, samples, cycles, order)
        figures[f"error_h{order}_re_lsb"] = component.real
        figures[f"error_h{order}_im_lsb"] = component.imag
    figures["boundary_error_lsb"] = float(error[int(boundary)])
    return figures


def settle_time(t, v, t_step, tolerance, target=None):
    t = _vector(t, "t", minimum=3)
    v = _vector(v, "v", size=t.size)
    t_step = _scalar(t_step, "t_step")
    tolerance = _scalar(tolerance, "tolerance")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("t must increase strictly")
    if tolerance <= 0.0:
        raise ValueError("tolerance must be positive")
    if not t[0] <= t_step < t[-1]:
        raise ValueError("t_step lies outside the record")

    window = t >= t_step
    time = t[window]
    value = v[window]
    tail = time >= time[-1] - TAIL_FRACTION * (time[-1] - t_step)
    if np.count_nonzero(tail) < 2:
        raise ValueError("too few samples in the last 5% of the window")
    final = float(np.trapezoid(value[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    if target is not None:
        final = _scalar(target, "target")

    error = value - final
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        raise ValueError("the waveform never leaves the tolerance band, so no step was seen")

    last = outside[-1]
    if last == value.size - 1:
        return float(time[-1] - t_step)

    # interpolate the band crossing between the last outside sample and the next
    edge = math.copysign(tolerance, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - t_step)


def code_errors(codes, values):
    codes = _vector(codes, "codes", minimum=3)
    values = _vector(values, "values", size=codes.size)
    if np.ptp(codes) == 0.0:
        raise ValueError("codes must not all be equal")

    slope, offset = np.polyfit(codes, values, 1)
    if abs(slope) * np.ptp(codes) <= 1e-12 * np.max(np.abs(values)):
        raise ValueError("values do not change with the codes")
    return (values - (slope * codes + offset)) / slope


def code_error_lsb(codes, values):
    return max_abs(code_errors(codes, values))


def read_table(path):
    rows = []
    header_allowed = True
    with open(path, encoding="ascii", errors="strict") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith(("#", "*")):
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                numeric = any(_is_number(field) for field in fields)
                if header_allowed and not numeric:
                    header_allowed = False
                    continue
                raise ValueError(f"{path}:{number}: not a row of numbers") from None
            header_allowed = False
            if rows and len(row) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    return table


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _columns(table, column, wanted):
    if column is not None:
        if not 1 <= column < table.shape[1]:
            raise ValueError(f"column {column} is not in a table of {table.shape[1]} columns")
        return table[:, 0], table[:, column]
    if table.shape[1] != wanted:
        raise ValueError(f"expected {wanted} columns, got {table.shape[1]} (choose one with --column)")
    return table[:, 0], table[:, -1]


def _levels(table, column):
    if table.shape[1] == 1 and column is None:
        return table[:, 0]
    codes, levels = _columns(table, column, 2)
    if not np.array_equal(np.sort(codes), np.arange(CODES)):
        raise ValueError(f"the code column must hold each of 0 to {CODES - 1} once")
    return levels[np.argsort(codes)]


def _figures(arguments):
    table = read_table(arguments.file)

    if arguments.what == "linearity":
        inl, dnl = inl_dnl(_levels(table, arguments.column))
        return {"inl_lsb": max_abs(inl), "dnl_lsb": max_abs(dnl)}

    if arguments.what == "elements":
        values = table.ravel()
        if values.size != THERMO_CELLS + BINARY_BITS:
            raise ValueError(f"expected {THERMO_CELLS + BINARY_BITS} element values, got {values.size}")
        inl, dnl = inl_dnl(levels_from_elements(values[:THERMO_CELLS], values[THERMO_CELLS:]))
        return {"inl_lsb": max_abs(inl), "dnl_lsb": max_abs(dnl)}

    if arguments.what == "sfdr":
        if table.shape[1] == 1 and arguments.column is None:
            samples = table[:, 0]
        else:
            samples = _columns(table, arguments.column, 2)[1]
        return {"sfdr_dbc": sfdr_dbc(samples, arguments.cycles)}

    if arguments.what == "settling":
        if arguments.step is None or arguments.tolerance is None:
            raise ValueError("settling needs --step and --tolerance")
        t, v = _columns(table, arguments.column, 2)
        settle = settle_time(t, v, arguments.step, arguments.tolerance, arguments.target)
        return {"settle_ns": settle * 1e9}

    codes, values = _columns(table, arguments.column, 2)
    return {"code_error_lsb": code_error_lsb(codes, values)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m csdac.measure")
    parser.add_argument("what", choices=["linearity", "elements", "sfdr", "settling", "code_error"])
    parser.add_argument("file")
    parser.add_argument("--column", type=int, help="value column, counted from 0")
    parser.add_argument("--cycles", type=int, default=13)
    parser.add_argument("--step", type=float, help="step time in seconds")
    parser.add_argument("--tolerance", type=float, help="settling band in the unit of the values")
    parser.add_argument("--target", type=float, help="expected final value")
    arguments = parser.parse_args(argv)

    try:
        figures = _figures(arguments)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
