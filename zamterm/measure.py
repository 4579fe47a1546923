"""RF and loop measurements on ngspice results."""

import numpy as np
from scipy.interpolate import CubicSpline
from skrf.network import z2s

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
R0_OHM = 50.0
FLOOR_MARGIN_DB = 20.0


class MeasureError(ValueError):
    """A measurement that cannot give a trustworthy figure."""


def read_wrdata(path, vectors, complex_values=False):
    """Read an ngspice wrdata file as (x, [columns])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    width = 3 if complex_values else 2
    if data.shape[0] < 1 or data.shape[1] != width * vectors:
        raise MeasureError(
            f"{path}: expected {vectors} vectors of {width} columns, "
            f"found {data.shape[1]} columns in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    x = data[:, 0]
    columns = []
    for k in range(vectors):
        block = data[:, width * k:width * (k + 1)]
        if not np.allclose(block[:, 0], x):
            raise MeasureError(f"{path}: vector {k} has another scale")
        if complex_values:
            columns.append(block[:, 1] + 1j * block[:, 2])
        else:
            columns.append(block[:, 1])
    return x, columns


# Power and decibels

def dbm_from_peak(amplitude, resistance=R0_OHM):
    """Power in dBm of a sine of this peak voltage across resistance."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise MeasureError("amplitude must be positive")
    return 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def source_peak_from_dbm(power_dbm, resistance=R0_OHM):
    """Peak EMF of a source of this resistance that has power_dbm available."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


# Two-tone spectra

def tone_phasors(time, signal, freqs, start, period, points=None):
    """Complex peak amplitudes at exact bins over one window [start, start+period).

    The simulator's steps are not uniform, so the window is resampled with a
    cubic spline before the DFT; linear interpolation would raise the floor.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))

    cycles = freqs * period
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * np.maximum(1, cycles)):
        raise MeasureError("a frequency is not on a bin of the window")
    if start < time[0] or start + period > time[-1] * (1 + 1e-12):
        raise MeasureError(
            f"window {start:.4g}+{period:.4g} s lies outside the run "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")

    keep = (time >= start - 0.02 * period) & (time <= start + 1.02 * period)
    t_window, index = np.unique(time[keep], return_index=True)
    if t_window.size < 8:
        raise MeasureError("too few time points in the window")
    spline = CubicSpline(t_window, signal[keep][index])

    steps = np.diff(t_window)
    if points is None:
        points = int(np.ceil(period / np.median(steps)))
    grid = start + period * np.arange(points) / points
    samples = spline(grid)

    kernel = np.exp(-2j * np.pi * np.outer(freqs, grid - start))
    return 2 * kernel @ samples / points


def iip3_sides(fund_1, fund_2, im3_low, im3_high):
    """IIP3 in dBm of each IM3 side from input-referred powers in dBm.

    The lower product (2 f1 - f2) grows as P1^2 P2 and the upper (2 f2 - f1)
    as P1 P2^2, so unequal tones are handled exactly.
    """
    low = (2 * fund_1 + fund_2 - im3_low) / 2
    high = (fund_1 + 2 * fund_2 - im3_high) / 2
    return low, high


def two_tone_iip3(time, signal, f1, f2, gains, start, period):
    """IIP3 from one window of the output.

    gains maps each of f1, f2, 2 f1 - f2, 2 f2 - f1 to the complex small-signal
    gain from the available source voltage to the same output, so every tone is
    referred to the input at its own frequency.  The figure is the lower side.
    """
    if f2 <= f1:
        raise MeasureError("f2 must lie above f1")
    low_f = 2 * f1 - f2
    high_f = 2 * f2 - f1
    freqs = [f1, f2, low_f, high_f]
    try:
        gain = np.array([abs(gains[f]) for f in freqs])
    except KeyError as error:
        raise MeasureError(f"no gain given at {error.args[0]} Hz") from error
    if np.any(gain <= 0):
        raise MeasureError("gain must be non-zero")

    out = np.abs(tone_phasors(time, signal, freqs, start, period))
    referred = dbm_from_peak(out / gain)
    low, high = iip3_sides(*referred)
    return {"iip3_dbm": min(low, high), "iip3_low_dbm": low,
            "iip3_high_dbm": high, "fund_dbm": referred[:2],
            "im3_dbm": referred[2:]}


def floor_dbc(time, signal, f1, f2, start, period):
    """Largest half bin beside either IM3 product, against the smaller
    fundamental, in dBc, over two windows [start, start + 2 period).

    Every tone and product of the pair lies on a whole bin of one window, so
    the half bins of two windows hold only what is not periodic in the run:
    settling, a drifting tone's leakage and step noise. That leakage reaches
    the IM3 bins of one window too.
    """
    spacing = 1 / period
    products = (2 * f1 - f2, 2 * f2 - f1)
    beside = [product + side * spacing / 2 for product in products
              for side in (-1, 1)]
    out = np.abs(tone_phasors(time, signal, [f1, f2] + beside, start,
                              2 * period))
    return 20 * np.log10(max(np.max(out[2:]), 1e-15 * np.min(out[:2]))
                         / np.min(out[:2]))


def step_floor_dbc(run, half_step_run, f1, f2, start, period):
    """Change of the IM3 phasors between a run and the same run at half its
    step, against the smaller fundamental, in dBc. Each run is
    (time, signal)."""
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    full, half = (tone_phasors(time, signal, freqs, start, period)
                  for time, signal in (run, half_step_run))
    reference = min(abs(full[0]), abs(full[1]))
    change = max(abs(full[2] - half[2]), abs(full[3] - half[3]))
    return 20 * np.log10(max(change, 1e-15 * reference) / reference)


def fixed_step(time, start, stop, tolerance=1e-3):
    """The simulator's step over [start, stop], refused unless every step
    there lies within tolerance of it."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 8:
        raise MeasureError(f"too few time points from {start:.4g} to "
                           f"{stop:.4g} s")
    steps = np.diff(inside)
    step = float(np.median(steps))
    worst = float(np.max(np.abs(steps - step)))
    if step <= 0 or worst > tolerance * step:
        raise MeasureError(
            f"the steps from {start:.4g} to {stop:.4g} s are not fixed: "
            f"{np.min(steps):.4g} to {np.max(steps):.4g} s")
    return step


def im3_dbc(time, signal, f1, f2, start, period):
    """Each IM3 product against the smaller fundamental, in dBc, at the
    output, as (lower, upper)."""
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    out = np.abs(tone_phasors(time, signal, freqs, start, period))
    reference = min(out[0], out[1])
    return tuple(20 * np.log10(max(value, 1e-15 * reference) / reference)
                 for value in out[2:])


def floor_margin(result, time, signal, f1, f2, windows_end, period,
                 least_db=FLOOR_MARGIN_DB):
    """Add the floor and the IM3 of the side that sets the figure to a
    one-window result, and refuse it where IM3 lies less than least_db
    above the floor."""
    floor = floor_dbc(time, signal, f1, f2, windows_end - 2 * period, period)
    low, high = im3_dbc(time, signal, f1, f2, windows_end - period, period)
    figure = low if result["iip3_low_dbm"] <= result["iip3_high_dbm"] else high
    result.update(floor_dbc=floor, im3_dbc=figure, im3_sides_dbc=(low, high),
                  floor_margin_db=figure - floor)
    if figure - floor < least_db:
        raise MeasureError(
            f"IM3 at {figure:.1f} dBc lies {figure - floor:.1f} dB above the "
            f"run's floor of {floor:.1f} dBc, less than {least_db:g} dB")
    return result


def converged_iip3(time, signal, f1, f2, gains, windows_end, period,
                   tolerance_db=0.3):
    """IIP3 of the last window, refused if it differs from the one before
    or if its IM3 lies too near the run's floor."""
    last = two_tone_iip3(time, signal, f1, f2, gains,
                         windows_end - period, period)
    before = two_tone_iip3(time, signal, f1, f2, gains,
                           windows_end - 2 * period, period)
    change = abs(last["iip3_dbm"] - before["iip3_dbm"])
    if change > tolerance_db:
        raise MeasureError(
            f"IIP3 moved {change:.2f} dB between the last two windows")
    last["window_change_db"] = change
    return floor_margin(last, time, signal, f1, f2, windows_end, period)


def intercept_fit(power_dbm, fund_dbm, im3_dbm):
    """Third-order intercept from a level sweep, all powers in dBm.

    fund_dbm and im3_dbm are referred to the input.  The intercept is taken
    between a 1:1 line and a 3:1 line, each a least-squares fit with its slope
    held, and is given as the input power there.  slope is the free fit of
    the IM3 points and neighbour_slopes the slope between each pair of levels.
    """
    power = np.asarray(power_dbm, dtype=float)
    fund = np.asarray(fund_dbm, dtype=float)
    im3 = np.asarray(im3_dbm, dtype=float)
    if not power.shape == fund.shape == im3.shape or power.ndim != 1:
        raise MeasureError("levels, fundamentals and IM3 must be equal lists")
    if power.size < 3:
        raise MeasureError("a sweep needs three levels or more")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(fund))
            and np.all(np.isfinite(im3))):
        raise MeasureError("a sweep holds non-finite powers")
    if np.any(np.diff(power) <= 0):
        raise MeasureError("sweep levels must rise")

    fund_offset = np.mean(fund - power)
    im3_offset = np.mean(im3 - 3 * power)
    slope = np.polyfit(power, im3, 1)[0]
    return {"iip3_dbm": (fund_offset - im3_offset) / 2,
            "fund_offset_db": fund_offset, "im3_offset_db": im3_offset,
            "slope": slope, "power_dbm": power,
            "neighbour_slopes": np.diff(im3) / np.diff(power)}


def slope_faults(fit, nominal=3.0, tolerance=0.2):
    """What is wrong with a sweep's IM3 slopes, as sentences; empty if none."""
    faults = []
    if abs(fit["slope"] - nominal) > tolerance:
        faults.append(f"fitted IM3 slope {fit['slope']:.3f} dB/dB lies "
                      f"outside {nominal:g} +/- {tolerance:g}")
    power = fit["power_dbm"]
    for k, slope in enumerate(fit["neighbour_slopes"]):
        if abs(slope - nominal) > tolerance:
            faults.append(f"IM3 slope {slope:.3f} dB/dB from {power[k]:g} to "
                          f"{power[k + 1]:g} dBm lies outside "
                          f"{nominal:g} +/- {tolerance:g}")
    return faults


def relative_floor_dbc(time, signal, f1, f2, start, period):
    """Largest IM3 bin against the smaller fundamental, in dBc."""
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    out = np.abs(tone_phasors(time, signal, freqs, start, period))
    return 20 * np.log10(max(out[2], out[3]) / min(out[0], out[1]))


# Small-signal figures

def s11_db(zin, reference=R0_OHM):
    zin = np.atleast_1d(np.asarray(zin, dtype=complex))
    if not np.all(np.isfinite(zin)):
        raise MeasureError("input impedance has non-finite points")
    gamma = np.abs(z2s(zin.reshape(-1, 1, 1), reference)[:, 0, 0])
    return 20 * np.log10(np.maximum(gamma, 1e-15))


def noise_figure_db(input_noise, resistance=R0_OHM, kelvin=T0_KELVIN):
    """NF from the input-referred noise of a noiseless source resistor.

    input_noise is in V/sqrt(Hz), referred to the source EMF; the source's own
    noise at 290 K is added here.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0) or not np.all(np.isfinite(input_noise)):
        raise MeasureError("input noise must be finite and not negative")
    source = 4 * BOLTZMANN * kelvin * resistance
    return 10 * np.log10(1 + input_noise ** 2 / source)


# Loop gain

def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Return ratio from the two injections of Tian's method.

    The probe voltage source has its positive node on the driven side and the
    current source injects into that node.  v_* is the driven node's voltage and
    i_* the probe's branch current, from the voltage and current injection runs.
    Negative feedback gives a positive real result at low frequency.
    """
    v1, i1 = np.asarray(v_voltage), np.asarray(i_voltage)
    v2, i2 = np.asarray(v_current), np.asarray(i_current)
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def _crossings(x, y, level):
    """Interpolated x where y crosses level, with the sign of the slope."""
    result = []
    for k in range(len(y) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if a == 0:
            result.append((x[k], np.sign(b)))
        elif a * b < 0:
            fraction = a / (a - b)
            result.append((x[k] + fraction * (x[k + 1] - x[k]), np.sign(b - a)))
    return result


def loop_margins(freq, loop_gain, gain_margin_cap_db=60.0):
    """Worst phase margin over every unity crossing, and the gain margin.

    The phase margin at a crossing is the angle between T and -1.  The gain
    margin is taken at every crossing of +/-180 degrees; where the phase never
    gets there it is capped, because the margin is then unbounded in the band.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain has non-finite points")

    log_f = np.log10(freq)
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))

    crossings = _crossings(log_f, magnitude_db, 0.0)
    if not crossings:
        raise MeasureError("the loop gain never crosses unity in the band")

    margins = []
    for log_fc, _ in crossings:
        angle = np.degrees(np.interp(log_fc, log_f, phase))
        wrapped = (angle + 180.0) % 360.0 - 180.0
        margins.append(180.0 - abs(wrapped))

    falling = [10 ** lf for lf, slope in crossings if slope < 0]
    crossover = falling[0] if falling else 10 ** crossings[0][0]

    gain_margins = []
    degrees = np.degrees(phase)
    for turn in range(-5, 6):
        level = 180.0 + 360.0 * turn
        for log_fp, _ in _crossings(log_f, degrees, level):
            gain_margins.append(-np.interp(log_fp, log_f, magnitude_db))
    gain_margin = min(gain_margins) if gain_margins else gain_margin_cap_db
    gain_margin = min(gain_margin, gain_margin_cap_db)

    return {"pm_deg": min(margins), "margins_deg": margins,
            "fc_hz": crossover,
            "crossings_hz": [10 ** lf for lf, _ in crossings],
            "gm_db": gain_margin}


# Time-domain figures

def settle_time(time, value, start, tolerance, final=None):
    """Time after start from which value stays within tolerance of final.

    tolerance is relative to the final value.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("no points after the start")
    if final is None:
        final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.abs(value - final) > tolerance * abs(final)
    outside &= after
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= time.size:
        raise MeasureError("the value never settles inside the run")
    return time[last + 1] - start


def tone_envelope(time, signal, freq, start, stop, cycles=8):
    """Peak amplitude at freq over back-to-back windows of whole cycles."""
    period = cycles / freq
    starts = np.arange(start, stop - period * (1 - 1e-9), period)
    if starts.size == 0:
        raise MeasureError("interval shorter than one window")
    amplitude = np.array([abs(tone_phasors(time, signal, [freq], s, period)[0])
                          for s in starts])
    return starts + period, amplitude


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few points to average")
    t, v = time[keep], value[keep]
    return np.trapezoid(v, t) / (t[-1] - t[0])
