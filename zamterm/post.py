"""Figures from the files that the bench decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from zamterm import measure
from zamterm.measure import MeasureError

F_RF = 880e6
NEAR = (879.3e6, 880.2e6)
FAR = (857.5e6, 902.5e6)
SETTLE = 0.3e-6
UNITS = 24
REPLICA_UNITS = 8
MIXER_OHM = 1e3
SWEEP_DBM = (-45, -40, -35, -30, -25)
WINDOW_TOLERANCE_DB = 0.3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def at_frequency(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise MeasureError(f"no point at {target:.6g} Hz")
    return values[index]


def gain_table(path, columns=1):
    """Complex gains written one frequency a row, as {frequency: gain}."""
    freq, gains = measure.read_wrdata(path, columns, complex_values=True)
    if len(set(np.round(freq))) != len(freq):
        raise MeasureError(f"{path}: a frequency is repeated")
    return [dict(zip(freq, column)) for column in gains]


def nearest_keys(table, freqs):
    """Gains for each wanted frequency, matched to 1 Hz."""
    result = {}
    for wanted in freqs:
        keys = [f for f in table if abs(f - wanted) < 1.0]
        if not keys:
            raise MeasureError(f"no gain at {wanted:.6g} Hz")
        result[wanted] = table[keys[0]]
    return result


def products(f1, f2):
    return [f1, f2, 2 * f1 - f2, 2 * f2 - f1]


# Benches

def sparam(folder):
    freq, (zin, gain) = measure.read_wrdata(
        folder / "sparam_high.txt", 2, complex_values=True)
    report("gain_db", 20 * np.log10(abs(at_frequency(freq, gain, F_RF))))
    report("s11_db", np.max(measure.s11_db(zin)))

    _, (zcoll,) = measure.read_wrdata(
        folder / "sparam_zcoll.txt", 1, complex_values=True)
    report("zcoll_ohm", abs(zcoll[0]))

    freq, (zin, gain) = measure.read_wrdata(
        folder / "sparam_low.txt", 2, complex_values=True)
    report("lg_gain_db", 20 * np.log10(abs(at_frequency(freq, gain, F_RF))))
    report("lg_s11_db", np.max(measure.s11_db(zin)))


def core(folder):
    freq, (gain,) = measure.read_wrdata(folder / "core.txt", 1,
                                        complex_values=True)
    report("gain_db", 20 * np.log10(abs(at_frequency(freq, gain, F_RF))))


def noise(folder):
    freq, (input_noise, _) = measure.read_wrdata(folder / "noise.txt", 2)
    report("nf_db", measure.noise_figure_db(at_frequency(freq, input_noise,
                                                         F_RF)))


def beat_windows(pair):
    """End of the second window after the settling time, and one window."""
    f1, f2 = pair
    # the window must hold whole cycles of every tone
    period = 1 / np.gcd(int(round(f1)), int(round(f2)))
    return SETTLE + 2 * period, period


def two_tone(folder, name, gains, pair, column=0, columns=1):
    time, signals = measure.read_wrdata(folder / name, columns)
    windows_end, period = beat_windows(pair)
    # A run whose steps the truncation-error control cut is not at the step
    # that make stepcheck proved.
    step = measure.fixed_step(time, windows_end - 2 * period, windows_end)
    result = measure.converged_iip3(time, signals[column], *pair,
                                    nearest_keys(gains, products(*pair)),
                                    windows_end, period)
    result["step_s"] = step
    return result


def zero_step(value, first, first_fine):
    """A figure of the last window at the step, moved to zero step by 4/3 of
    the change of the first window from the step to half of it (the
    trapezoidal error falls as the square of the step)."""
    return np.asarray(value) + 4 / 3 * (np.asarray(first_fine)
                                        - np.asarray(first))


def extrapolated(folder, name, fine_name, gains, pair, column=0, columns=1):
    """Two-tone result of a run at the deck's step, moved to zero step.

    The run at the deck's step (name) covers the settling time and two
    windows; it gives the figure of its last window and the window and floor
    checks. A second run at half the step (fine_name) ends with the first
    window. The trapezoidal error falls as the square of the step, so the
    first window's figure at zero step is (4 fine - coarse) / 3, and the
    last window's figure moves by the same 4/3 (fine - coarse), on each IM3
    side. The change is taken from the first window, so that the fine run
    need not run the second, and the last window, which is settled, keeps
    the figure.
    """
    coarse = two_tone(folder, name, gains, pair, column, columns)
    windows_end, period = beat_windows(pair)
    start = windows_end - 2 * period
    keyed = nearest_keys(gains, products(*pair))
    time, signals = measure.read_wrdata(folder / name, columns)
    fine_time, fine_signals = measure.read_wrdata(folder / fine_name, columns)
    fine_step = measure.fixed_step(fine_time, start, start + period)
    if abs(2 * fine_step - coarse["step_s"]) > 1e-3 * coarse["step_s"]:
        raise MeasureError(
            f"{fine_name} ran at {fine_step * 1e12:.4g} ps, not half of "
            f"{coarse['step_s'] * 1e12:.4g} ps")
    first = measure.two_tone_iip3(time, signals[column], *pair, keyed,
                                  start, period)
    first_fine = measure.two_tone_iip3(fine_time, fine_signals[column], *pair,
                                       keyed, start, period)
    result = dict(coarse)
    for side in ("iip3_low_dbm", "iip3_high_dbm"):
        result[side] = float(zero_step(coarse[side], first[side],
                                       first_fine[side]))
    result["iip3_dbm"] = min(result["iip3_low_dbm"], result["iip3_high_dbm"])
    result["step_iip3_dbm"] = coarse["iip3_dbm"]
    result["step_error_db"] = coarse["iip3_dbm"] - result["iip3_dbm"]
    result["fine_step_s"] = fine_step
    return result


def same_step(*results):
    """The one fixed step of several two-tone results, in ps."""
    steps = [result["step_s"] for result in results]
    if max(steps) - min(steps) > 1e-3 * min(steps):
        raise MeasureError("the two-tone runs ran at other steps: "
                           + ", ".join(f"{step * 1e12:.4g}" for step in steps)
                           + " ps")
    return steps[0] * 1e12


def both_spacings(folder, prefix, extrapolate=False):
    """Two-tone results at 900 kHz and 45 MHz from one bench's files, moved
    to zero step from the runs at half the step if extrapolate."""
    (gains,) = gain_table(folder / f"{prefix}_gain.txt")
    if extrapolate:
        near = extrapolated(folder, f"{prefix}_900k.txt",
                            f"{prefix}_900k_fine.txt", gains, NEAR)
        far = extrapolated(folder, f"{prefix}_45m.txt",
                           f"{prefix}_45m_fine.txt", gains, FAR)
    else:
        near = two_tone(folder, f"{prefix}_900k.txt", gains, NEAR)
        far = two_tone(folder, f"{prefix}_45m.txt", gains, FAR)
    report("window_change_db", max(near["window_change_db"],
                                   far["window_change_db"]))
    report("step_ps", same_step(near, far))
    if extrapolate:
        report("step_error_900k_db", near["step_error_db"])
        report("step_error_45m_db", far["step_error_db"])
    floors(near, "900k")
    floors(far, "45m")
    return near["iip3_dbm"], far["iip3_dbm"]


def floors(result, tag):
    """IM3 of the side that sets the figure, beside the run's own floor."""
    report(f"im3_{tag}_dbc", result["im3_dbc"])
    report(f"floor_{tag}_dbc", result["floor_dbc"])
    report(f"floor_margin_{tag}_db", result["floor_margin_db"])


def spacings(environ=os.environ):
    """How many tone pairs the iip3 deck ran: --at spacings=1 runs the
    900 kHz pair alone, and the deck's default runs both."""
    text = environ.get("SIGNOFF_SPACINGS", "2")
    if text.strip() not in ("1", "2"):
        raise MeasureError(f"SIGNOFF_SPACINGS={text!r} is neither 1 nor 2")
    return int(text)


def near_only(folder, prefix):
    """The 900 kHz result alone, moved to zero step."""
    (gains,) = gain_table(folder / f"{prefix}_gain.txt")
    near = extrapolated(folder, f"{prefix}_900k.txt",
                        f"{prefix}_900k_fine.txt", gains, NEAR)
    report("window_change_db", near["window_change_db"])
    report("step_ps", near["step_s"] * 1e12)
    report("step_error_900k_db", near["step_error_db"])
    floors(near, "900k")
    return near["iip3_dbm"]


def iip3(folder):
    if spacings() == 1:
        report("iip3_900k_dbm", near_only(folder, "iip3"))
        return
    near, far = both_spacings(folder, "iip3", extrapolate=True)
    report("iip3_900k_dbm", near)
    report("iip3_45m_dbm", far)
    report("spread_db", abs(near - far))


def lgiip3(folder):
    near, far = both_spacings(folder, "lgiip3")
    report("lg_iip3_900k_dbm", near)
    report("lg_iip3_45m_dbm", far)
    report("lg_iip3_dbm", min(near, far))


def resbias(folder):
    looped_gains, resistor_gains = gain_table(folder / "resbias_gain.txt", 2)
    looped = extrapolated(folder, "resbias_tran.txt", "resbias_fine.txt",
                          looped_gains, NEAR, 0, 2)
    resistor = extrapolated(folder, "resbias_tran.txt", "resbias_fine.txt",
                            resistor_gains, NEAR, 1, 2)
    report("step_ps", same_step(looped, resistor))
    report("step_error_loop_db", looped["step_error_db"])
    report("step_error_resistor_db", resistor["step_error_db"])
    report("iip3_loop_dbm", looped["iip3_dbm"])
    report("iip3_resistor_dbm", resistor["iip3_dbm"])
    floors(looped, "loop")
    floors(resistor, "resistor")
    report("advantage_db", looped["iip3_dbm"] - resistor["iip3_dbm"])


def sweep_level(folder, level, gains):
    """Tones and products of one level, from the last window of its run at
    the step, moved to zero step as in extrapolated: by 4/3 of the change
    from the first window of that run to the first window of the run at half
    the step. Every figure here is linear in the tones and products in dBm,
    so each is moved alike."""
    time, (out,) = measure.read_wrdata(folder / f"sweep_{level}dbm.txt", 1)
    fine_time, (fine_out,) = measure.read_wrdata(
        folder / f"sweep_{level}dbm_fine.txt", 1)
    windows_end, period = beat_windows(NEAR)
    start = windows_end - 2 * period
    step = measure.fixed_step(time, start, windows_end)
    fine_step = measure.fixed_step(fine_time, start, start + period)
    last, first, first_fine = (
        measure.two_tone_iip3(run_time, signal, *NEAR, gains, begin, period)
        for run_time, signal, begin in ((time, out, windows_end - period),
                                        (time, out, start),
                                        (fine_time, fine_out, start)))
    measure.floor_margin(last, time, out, *NEAR, windows_end, period)

    def moved(name):
        return zero_step(last[name], first[name], first_fine[name])

    fund_1, fund_2 = moved("fund_dbm")
    im3_low, im3_high = moved("im3_dbm")
    iip3_low, iip3_high = moved("iip3_low_dbm"), moved("iip3_high_dbm")

    # The referred tones must sit at the stepped level, so a level that was
    # never applied cannot pass as a flat slope.
    if max(abs(fund_1 - level), abs(fund_2 - level)) > 1.0:
        raise MeasureError(f"the tones of the {level} dBm run read "
                           f"{fund_1:.2f} and {fund_2:.2f} dBm at the input")

    # output power into the mixer input, mean of both tones
    out_db = [fund + 10 * np.log10(abs(gains[f]) ** 2 * 50 / MIXER_OHM)
              for fund, f in zip((fund_1, fund_2), NEAR)]
    iip3 = float(min(iip3_low, iip3_high))
    return {"power_dbm": float(level), "step_s": step,
            "fine_step_s": fine_step,
            "fund_in_dbm": (float(fund_1), float(fund_2)),
            "fund_out_dbm": float(np.mean(out_db)),
            "im3_low_dbm": float(im3_low), "im3_high_dbm": float(im3_high),
            "iip3_low_dbm": float(iip3_low),
            "iip3_high_dbm": float(iip3_high),
            "iip3_dbm": iip3,
            "step_error_db": last["iip3_dbm"] - iip3,
            "step_change_low_db":
                first_fine["iip3_low_dbm"] - first["iip3_low_dbm"],
            "step_change_high_db":
                first_fine["iip3_high_dbm"] - first["iip3_high_dbm"],
            "step_floor_dbc": measure.step_floor_dbc(
                (time, out), (fine_time, fine_out), *NEAR, start, period),
            "im3_dbc": last["im3_dbc"], "floor_dbc": last["floor_dbc"],
            "window_change_db": max(
                abs(last[side] - first[side])
                for side in ("iip3_low_dbm", "iip3_high_dbm"))}


def sweep_results(folder):
    """Every level, and the intercept fit of each IM3 side over the levels.

    Each side is fitted against its own weighting of the two tones, as in
    measure.iip3_sides, and the figure is the lower intercept.
    """
    (table,) = gain_table(folder / "sweep_gain.txt")
    gains = nearest_keys(table, products(*NEAR))
    levels = [sweep_level(folder, level, gains) for level in SWEEP_DBM]
    power = [row["power_dbm"] for row in levels]
    fund = np.array([row["fund_in_dbm"] for row in levels])
    fits = {
        "low": measure.intercept_fit(power, (2 * fund[:, 0] + fund[:, 1]) / 3,
                                     [row["im3_low_dbm"] for row in levels]),
        "high": measure.intercept_fit(power, (fund[:, 0] + 2 * fund[:, 1]) / 3,
                                      [row["im3_high_dbm"] for row in levels]),
    }
    neighbours = np.concatenate([fit["neighbour_slopes"]
                                 for fit in fits.values()])

    check = step_check(levels)
    return {"levels": levels, "fits": fits, **check,
            "iip3_dbm": min(fit["iip3_dbm"] for fit in fits.values()),
            "slope": max((fit["slope"] for fit in fits.values()),
                         key=lambda slope: abs(slope - 3)),
            "slope_min": float(np.min(neighbours)),
            "slope_max": float(np.max(neighbours)),
            "window_change_db": max(row["window_change_db"]
                                    for row in levels)}


def step_check(levels):
    """One step for every level and half of it for every run at half the
    step; the lowest level's step floor and IIP3 change between the two; and
    the largest move of a level to zero step."""
    for key, what in (("step_s", "the levels"),
                      ("fine_step_s", "the runs at half the step")):
        steps = [row[key] for row in levels]
        if max(steps) - min(steps) > 1e-3 * min(steps):
            raise MeasureError(f"{what} ran at other steps: " + ", ".join(
                f"{step * 1e12:.4g}" for step in steps) + " ps")
    step, fine_step = levels[0]["step_s"], levels[0]["fine_step_s"]

    # A check run at the level's own step would pass at any step.
    if abs(2 * fine_step - step) > 1e-3 * step:
        raise MeasureError(
            f"the runs at half the step ran at {fine_step * 1e12:.4g} ps,"
            f" not half of {step * 1e12:.4g} ps")

    change = {side: levels[0][f"step_change_{side}_db"]
              for side in ("low", "high")}
    return {"step_s": step, "check_step_s": fine_step,
            "step_floor_dbc": levels[0]["step_floor_dbc"],
            "step_change_low_db": change["low"],
            "step_change_high_db": change["high"],
            "step_change_db": max(change.values(), key=abs),
            "step_error_db": max((row["step_error_db"] for row in levels),
                                 key=abs)}


def sweep_faults(results):
    """Why a sweep is refused: unsettled windows, or IM3 off its 3:1 line."""
    lowest = results["levels"][0]
    margin = lowest["im3_dbc"] - results["step_floor_dbc"]
    faults = [] if margin >= measure.FLOOR_MARGIN_DB else [
        f"IM3 at {lowest['power_dbm']:g} dBm lies {margin:.1f} dB above the "
        f"change that halving the step makes, less than "
        f"{measure.FLOOR_MARGIN_DB:g} dB"]
    faults += [f"IIP3 at {row['power_dbm']:g} dBm moved "
              f"{row['window_change_db']:.2f} dB between the last two windows"
              for row in results["levels"]
              if row["window_change_db"] > WINDOW_TOLERANCE_DB]
    for side, fit in results["fits"].items():
        faults += [f"{side} side: {fault}"
                   for fault in measure.slope_faults(fit)]
    return faults


def sweep(folder):
    results = sweep_results(folder)
    for row in results["levels"]:
        tag = f"m{-row['power_dbm']:g}"
        report(f"fund_out_{tag}_dbm", row["fund_out_dbm"])
        report(f"im3_low_{tag}_dbm", row["im3_low_dbm"])
        report(f"im3_high_{tag}_dbm", row["im3_high_dbm"])
        report(f"iip3_{tag}_dbm", row["iip3_dbm"])
        report(f"step_error_{tag}_db", row["step_error_db"])
        report(f"im3_{tag}_dbc", row["im3_dbc"])
        report(f"floor_{tag}_dbc", row["floor_dbc"])
    for side, fit in results["fits"].items():
        report(f"iip3_{side}_dbm", fit["iip3_dbm"])
        report(f"slope_{side}", fit["slope"])
    report("step_ps", results["step_s"] * 1e12)
    report("check_step_ps", results["check_step_s"] * 1e12)
    for name in ("step_floor_dbc", "step_change_low_db", "step_change_high_db",
                 "step_change_db", "step_error_db", "iip3_dbm", "slope",
                 "slope_min", "slope_max", "window_change_db"):
        report(name, results[name])

    faults = sweep_faults(results)
    if faults:
        raise MeasureError("; ".join(faults))


def loop(folder):
    results = {}
    for mode in ("high", "low"):
        freq, (v1, i1) = measure.read_wrdata(
            folder / f"loop_{mode}_v.txt", 2, complex_values=True)
        freq_i, (v2, i2) = measure.read_wrdata(
            folder / f"loop_{mode}_i.txt", 2, complex_values=True)
        if not np.allclose(freq, freq_i):
            raise MeasureError("the two injections have other frequencies")
        results[mode] = measure.loop_margins(
            freq, measure.tian_loop_gain(v1, i1, v2, i2))
        margins = ", ".join(f"{m:.1f}" for m in results[mode]["margins_deg"])
        crossings = ", ".join(f"{f / 1e6:.3g}"
                              for f in results[mode]["crossings_hz"])
        print(f"{mode} gain: crossings at {crossings} MHz, "
              f"margins {margins} deg", file=sys.stderr)
        report(f"pm_{mode}_deg", results[mode]["pm_deg"])
        report(f"fc_{mode}_mhz", results[mode]["fc_hz"] / 1e6)
    report("pm_deg", min(r["pm_deg"] for r in results.values()))
    report("fc_mhz", results["high"]["fc_hz"] / 1e6)
    report("gm_db", min(r["gm_db"] for r in results.values()))


def startup(folder):
    time, (ic1, rep_c, _, set_point) = measure.read_wrdata(
        folder / "startup.txt", 4)
    power_up = time <= 3e-6
    final_up = measure.mean_over(time, ic1, 2.9e-6, 3.0e-6)
    final_release = measure.mean_over(time, ic1, 7.9e-6, 8.0e-6)
    up = measure.settle_time(time[power_up], ic1[power_up], 0.0, 0.05,
                             final=final_up)
    release = measure.settle_time(time, ic1, 4.0e-6, 0.05,
                                  final=final_release)
    report("settle_up_us", up * 1e6)
    report("settle_release_us", release * 1e6)
    report("settle_us", max(up, release) * 1e6)
    report("ic1_ma", final_release * 1e3)
    report("rep_c_v", measure.mean_over(time, rep_c, 7.9e-6, 8.0e-6))
    report("set_point_v", measure.mean_over(time, set_point, 7.9e-6, 8.0e-6))


def job(folder):
    time, (out,) = measure.read_wrdata(folder / "job.txt", 1)
    source = measure.source_peak_from_dbm(-30) / 2
    ends, envelope = measure.tone_envelope(time, out, F_RF, 1.6e-6, 4.5e-6)
    gain = 20 * np.log10(envelope / source)

    segments = {"high": (1.6e-6, 2.5e-6), "low": (2.5e-6, 3.5e-6),
                "again": (3.5e-6, 4.5e-6)}
    final = {}
    switch = []
    for name, (start, stop) in segments.items():
        inside = (ends > start) & (ends <= stop)
        final[name] = np.mean(gain[inside & (ends > stop - 0.1e-6)])
        if name != "high":
            switch.append(measure.settle_time(
                ends[inside], 10 ** (gain[inside] / 20), start,
                10 ** (1 / 20) - 1, final=10 ** (final[name] / 20)))
    report("gain_db", min(final["high"], final["again"]))
    report("lg_gain_db", final["low"])
    report("switch_us", max(switch) * 1e6)


def power(folder):
    time, (supply, ic1, vcc, irep) = measure.read_wrdata(
        folder / "power.txt", 4)
    on = measure.mean_over(time, supply * vcc, 2.9e-6, 3.0e-6)
    down = measure.mean_over(time, supply, 5.9e-6, 6.0e-6)
    stage = measure.mean_over(time, ic1, 2.9e-6, 3.0e-6)
    replica = measure.mean_over(time, irep, 2.9e-6, 3.0e-6)
    report("power_mw", on * 1e3)
    report("pd_ua", down * 1e6)
    report("ic1_ma", stage * 1e3)
    report("irep_ua", replica * 1e6)
    report("ic_ratio", stage / (UNITS / REPLICA_UNITS * replica))


BENCHES = {"sparam": sparam, "core": core, "noise": noise, "iip3": iip3,
           "lgiip3": lgiip3, "resbias": resbias, "loop": loop,
           "startup": startup, "job": job, "power": power, "sweep": sweep}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m zamterm.post {{{','.join(BENCHES)}}}",
              file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
