"""Measurement code against signals with known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zamterm import measure
from zamterm.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
F1, F2 = 879.3e6, 880.2e6
BEAT = 1 / 0.9e6


def jittered_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.0, int(stop / step * 2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def two_tone(time, a1, a2, a_low, a_high):
    return (a1 * np.cos(2 * np.pi * F1 * time + 0.3)
            + a2 * np.cos(2 * np.pi * F2 * time - 1.1)
            + a_low * np.cos(2 * np.pi * (2 * F1 - F2) * time + 2.0)
            + a_high * np.cos(2 * np.pi * (2 * F2 - F1) * time - 0.4))


# Tone amplitudes

def test_phasor_amplitudes_on_uneven_steps():
    print("two tones and IM3 on jittered steps")
    time = jittered_time(2.5e-6, 28e-12)
    signal = two_tone(time, 0.1, 0.05, 2e-4, 1e-4)
    found = np.abs(measure.tone_phasors(
        time, signal, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], 0.2e-6, BEAT))
    assert found == pytest.approx([0.1, 0.05, 2e-4, 1e-4], rel=1e-3)


def test_window_off_bin_fails():
    time = jittered_time(2e-6, 28e-12)
    with pytest.raises(MeasureError):
        measure.tone_phasors(time, np.cos(time), [F1], 0.1e-6, 1e-6)


def test_window_past_run_fails():
    time = jittered_time(1e-6, 28e-12)
    with pytest.raises(MeasureError):
        measure.tone_phasors(time, np.cos(time), [F1], 0.1e-6, BEAT)


# IIP3 arithmetic

def test_iip3_equal_tones():
    # -35 dBm tones with IM3 at -105 dBm give IIP3 = -35 + 70/2 = 0 dBm
    low, high = measure.iip3_sides(-35, -35, -105, -105)
    assert low == pytest.approx(0.0)
    assert high == pytest.approx(0.0)


def test_iip3_unequal_tones_weight_the_right_tone():
    # lower side grows as P1^2 P2, upper as P1 P2^2
    low, high = measure.iip3_sides(-30, -40, -100, -100)
    assert low == pytest.approx((2 * -30 + -40 + 100) / 2)
    assert high == pytest.approx((-30 + 2 * -40 + 100) / 2)
    assert low - high == pytest.approx(5.0)


@pytest.mark.parametrize("a_low,a_high,worse", [(4e-4, 1e-4, "low"),
                                                 (1e-4, 4e-4, "high")])
def test_two_tone_reports_the_lower_side(a_low, a_high, worse):
    print(f"unequal IM3 sides, the {worse} one larger")
    time = jittered_time(2.5e-6, 28e-12)
    gain = 4.0
    peak = measure.source_peak_from_dbm(-35) / 2
    signal = two_tone(time, gain * peak, gain * peak, a_low, a_high)
    gains = {f: gain for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}
    result = measure.two_tone_iip3(time, signal, F1, F2, gains, 0.2e-6, BEAT)

    im3_low = measure.dbm_from_peak(a_low / gain)
    im3_high = measure.dbm_from_peak(a_high / gain)
    expected_low = -35 + (-35 - im3_low) / 2
    expected_high = -35 + (-35 - im3_high) / 2
    assert result["iip3_low_dbm"] == pytest.approx(expected_low, abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(expected_high, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(
        min(expected_low, expected_high), abs=0.01)
    # a factor of 2 in IM3 amplitude moves IIP3 by 3 dB
    assert abs(expected_low - expected_high) == pytest.approx(6.02, abs=0.01)


def test_each_side_uses_its_own_gain():
    print("IM3 referred through the gain at its own frequency")
    time = jittered_time(2.5e-6, 28e-12)
    peak = measure.source_peak_from_dbm(-35) / 2
    signal = two_tone(time, 4 * peak, 4 * peak, 2e-4, 2e-4)
    gains = {F1: 4.0, F2: 4.0, 2 * F1 - F2: 2.0, 2 * F2 - F1: 4.0}
    result = measure.two_tone_iip3(time, signal, F1, F2, gains, 0.2e-6, BEAT)
    # halving the gain at the lower IM3 doubles its input-referred amplitude
    assert result["iip3_high_dbm"] - result["iip3_low_dbm"] == pytest.approx(
        3.01, abs=0.01)


def test_missing_gain_fails():
    time = jittered_time(2.5e-6, 28e-12)
    signal = two_tone(time, 0.1, 0.1, 1e-4, 1e-4)
    with pytest.raises(MeasureError):
        measure.two_tone_iip3(time, signal, F1, F2, {F1: 1.0, F2: 1.0},
                              0.2e-6, BEAT)


def test_swapped_tones_fail():
    time = jittered_time(2.5e-6, 28e-12)
    with pytest.raises(MeasureError):
        measure.two_tone_iip3(time, np.cos(time), F2, F1, {}, 0.2e-6, BEAT)


def test_unsettled_windows_fail():
    print("IM3 that grows between windows")
    time = jittered_time(2.6e-6, 28e-12)
    growth = 1 + 2 * (time > 0.3e-6 + BEAT)
    signal = two_tone(time, 0.1, 0.1, 1e-4 * growth, 1e-4 * growth)
    gains = {f: 1.0 for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}
    with pytest.raises(MeasureError):
        measure.converged_iip3(time, signal, F1, F2, gains,
                               0.3e-6 + 2 * BEAT, BEAT)


# Small-signal figures

def test_s11_known_loads():
    assert measure.s11_db(50.0) < -200
    assert measure.s11_db(150.0) == pytest.approx(20 * np.log10(0.5))
    assert measure.s11_db(50 / 3) == pytest.approx(20 * np.log10(0.5))
    assert measure.s11_db(50j) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_known_values():
    source = np.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    # added noise equal to the source's gives F = 2
    assert measure.noise_figure_db(source) == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db(0.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(float("nan"))


# Loop margins

def loop(freq, dc_gain, poles):
    s = 2j * np.pi * freq
    value = dc_gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


def test_tian_formula_recovers_a_known_loop():
    print("Tian injection data built from a loaded single-pole loop")
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    gain, r_out, c_out, r_load = 100.0, 1e3, 1e-9, 1e3
    z_out = r_out / (1 + s * r_out * c_out)
    expected = gain / (1 + s * r_out * c_out) * r_load / (r_load + z_out)

    # node equations of the probe: Thevenin side E = -gain*v/(1+sRC), Z_out
    # voltage run: v - va = 1, current through the probe i = v/R_load
    # current run: v = va, 1 + i_probe = v/R_load
    thevenin = -gain / (1 + s * r_out * c_out)
    v1 = (1 + 0 * s) / (1 + z_out / r_load - thevenin)
    i1 = -(v1 / r_load)
    v2 = z_out / (1 + z_out / r_load - thevenin)
    i2 = -(v2 / r_load - 1)
    found = measure.tian_loop_gain(v1, i1, v2, i2)
    assert np.allclose(found, expected, rtol=1e-9)


def test_single_pole_margin():
    freq = np.logspace(3, 10, 701)
    result = measure.loop_margins(freq, loop(freq, 1000, [1e4]))
    # crossover near 10 MHz with 90 degrees
    assert result["fc_hz"] == pytest.approx(1e7, rel=0.01)
    assert result["pm_deg"] == pytest.approx(90.0, abs=0.5)
    assert result["gm_db"] == 60.0


def test_two_pole_margin():
    freq = np.logspace(3, 10, 1401)
    # second pole at the crossover gives 45 degrees
    dc = 1000.0
    second = 1e7
    result = measure.loop_margins(freq, loop(freq, dc, [1e4, second]))
    t_fc = abs(loop(np.array([result["fc_hz"]]), dc, [1e4, second])[0])
    assert t_fc == pytest.approx(1.0, rel=0.01)
    expected = 180 - np.degrees(np.arctan(result["fc_hz"] / 1e4)
                                + np.arctan(result["fc_hz"] / second))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.3)


def test_worst_of_several_crossings():
    print("a resonance that lifts the loop gain through unity twice more")
    freq = np.logspace(3, 10, 4001)
    s = 2j * np.pi * freq
    base = loop(freq, 1000, [1e4, 3e7])
    w0, q = 2 * np.pi * 1e9, 10.0
    bandpass = (s / (w0 * q)) / (s ** 2 / w0 ** 2 + s / (w0 * q) + 1)
    bump = 3 * np.exp(-1j * np.radians(150)) * bandpass
    result = measure.loop_margins(freq, base + bump)
    assert len(result["crossings_hz"]) >= 3
    assert result["pm_deg"] == pytest.approx(min(result["margins_deg"]))
    assert result["pm_deg"] < 45
    assert result["fc_hz"] < 1e8


def test_three_pole_gain_margin():
    freq = np.logspace(3, 10, 2001)
    # three equal poles reach -180 degrees at sqrt(3) p with |T| = dc/8
    result = measure.loop_margins(freq, loop(freq, 4.0, [1e6, 1e6, 1e6]))
    assert result["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_loop_without_crossing_fails():
    freq = np.logspace(3, 10, 101)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, loop(freq, 0.5, [1e6]))


def test_loop_with_nan_fails():
    freq = np.logspace(3, 10, 101)
    values = loop(freq, 1000, [1e4])
    values[50] = np.nan
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, values)


# Time-domain figures

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 6e-3 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    # 5% is reached after ln(20) time constants
    settle = measure.settle_time(time, value, 1e-6, 0.05, final=6e-3)
    assert settle == pytest.approx(np.log(20) * 1e-6, rel=1e-3)


def test_settle_from_above_and_below_agree():
    time = np.linspace(0, 10e-6, 10001)
    rising = 1 - np.exp(-time / 1e-6)
    falling = 1 + np.exp(-time / 1e-6)
    up = measure.settle_time(time, rising, 0.0, 0.05, final=1.0)
    down = measure.settle_time(time, falling, 0.0, 0.05, final=1.0)
    assert up == pytest.approx(down, rel=1e-3)


def test_never_settling_fails():
    time = np.linspace(0, 1e-6, 101)
    value = np.where(np.arange(101) % 2, 1.0, 2.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 0.0, 0.05, final=1.0)


def test_envelope_follows_a_step():
    time = jittered_time(201e-9, 28e-12)
    amplitude = np.where(time < 100e-9, 1.0, 0.5)
    signal = amplitude * np.sin(2 * np.pi * 880e6 * time)
    ends, found = measure.tone_envelope(time, signal, 880e6, 0.0, 200e-9)
    assert found[ends < 95e-9] == pytest.approx(1.0, rel=1e-3)
    assert found[ends > 112e-9] == pytest.approx(0.5, rel=1e-3)


def test_mean_over_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.mean_over(time, 2 * time, 0, 1) == pytest.approx(1.0)


# Files

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "ac.txt"
    rows = [[1e6, 1.0, 2.0, 1e6, 3.0, 4.0], [2e6, 5.0, 6.0, 2e6, 7.0, 8.0]]
    np.savetxt(path, rows)
    freq, (a, b) = measure.read_wrdata(path, 2, complex_values=True)
    assert freq == pytest.approx([1e6, 2e6])
    assert a == pytest.approx([1 + 2j, 5 + 6j])
    assert b == pytest.approx([3 + 4j, 7 + 8j])


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 five 6\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short, 1, complex_values=True)


# Simulator floor

def test_two_tone_floor_on_the_port_model(tmp_path):
    print("ngspice two-tone through the port model into 50 ohm")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "tests/cases/floor.sp").read_text()
    (tmp_path / "floor.sp").write_text(deck.replace("ROOT", str(ROOT)))
    subprocess.run(["ngspice", "-b", "floor.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=300)
    time, (port,) = measure.read_wrdata(tmp_path / "floor.txt", 1)
    floor = measure.relative_floor_dbc(time, port, F1, F2, 0.3e-6, BEAT)
    print(f"floor {floor:.1f} dBc")
    assert floor < -100


def test_s11_rejects_nan():
    with pytest.raises(MeasureError):
        measure.s11_db([50.0, float("nan")])


# Low-gain two-tone figures

def write_two_tone_run(path, f1, f2, stop, gain, iip3_dbm, step=14.2e-12,
                       jitter=False):
    """An output with tones of -20 dBm referred through gain and IM3 for
    iip3_dbm, at fixed steps as the decks run, or jittered ones."""
    tone_dbm = -20.0
    im3_dbm = 3 * tone_dbm - 2 * iip3_dbm
    tone = gain * measure.source_peak_from_dbm(tone_dbm) / 2
    im3 = gain * measure.source_peak_from_dbm(im3_dbm) / 2
    if jitter:
        time = jittered_time(stop, step)
    else:
        time = step * np.arange(int(round(stop / step)) + 1)
    signal = (tone * np.cos(2 * np.pi * f1 * time + 0.3)
              + tone * np.cos(2 * np.pi * f2 * time - 1.1)
              + im3 * np.cos(2 * np.pi * (2 * f1 - f2) * time + 2.0)
              + im3 * np.cos(2 * np.pi * (2 * f2 - f1) * time - 0.4))
    np.savetxt(path, np.column_stack([time, signal]))


def write_gain_table(path, gain):
    freqs = [878.4e6, 879.3e6, 880.2e6, 881.1e6,
             812.5e6, 857.5e6, 902.5e6, 947.5e6]
    np.savetxt(path, [[f, gain, 0.0] for f in freqs])


@pytest.mark.parametrize("near_dbm,far_dbm", [(14.0, 11.0), (11.0, 14.0)])
def test_low_gain_iip3_reports_the_lower_spacing(tmp_path, monkeypatch,
                                                 capsys, near_dbm, far_dbm):
    print(f"low-gain IIP3 of {near_dbm} and {far_dbm} dBm at 900 kHz and 45 MHz")
    from zamterm import post
    gain = 0.5
    write_gain_table(tmp_path / "lgiip3_gain.txt", gain)
    write_two_tone_run(tmp_path / "lgiip3_900k.txt", F1, F2, 2.53e-6, gain,
                       near_dbm)
    write_two_tone_run(tmp_path / "lgiip3_45m.txt", 857.5e6, 902.5e6,
                       1.11e-6, gain, far_dbm)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lgiip3"]) == 0
    figures = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["lg_iip3_900k_dbm"]) == pytest.approx(near_dbm,
                                                               abs=0.01)
    assert float(figures["lg_iip3_45m_dbm"]) == pytest.approx(far_dbm,
                                                              abs=0.01)
    assert float(figures["lg_iip3_dbm"]) == pytest.approx(
        min(near_dbm, far_dbm), abs=0.01)
    assert float(figures["step_ps"]) == pytest.approx(14.2, abs=1e-6)


@pytest.mark.parametrize("jittered", ["900k", "45m"])
def test_low_gain_iip3_refuses_steps_that_are_not_fixed(tmp_path, monkeypatch,
                                                        jittered):
    print(f"low-gain two-tone whose {jittered} run has cut steps")
    from zamterm import post
    gain = 0.5
    write_gain_table(tmp_path / "lgiip3_gain.txt", gain)
    write_two_tone_run(tmp_path / "lgiip3_900k.txt", F1, F2, 2.53e-6, gain,
                       12.0, jitter=jittered == "900k")
    write_two_tone_run(tmp_path / "lgiip3_45m.txt", 857.5e6, 902.5e6,
                       1.11e-6, gain, 12.0, jitter=jittered == "45m")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lgiip3"]) == 1


def write_iip3_runs(folder, near_dbm, far_dbm, error_db, fine_step=14.2e-12):
    """An iip3 bench's files: each pair at 28.4 ps over the whole run,
    reading IIP3 error_db high, and at fine_step to the end of its first
    window, reading a quarter of that error, as the trapezoidal rule's
    square law gives at half the step."""
    gain = 0.5
    freqs = [878.4e6, 879.3e6, 880.2e6, 881.1e6,
             812.5e6, 857.5e6, 902.5e6, 947.5e6]
    np.savetxt(folder / "iip3_gain.txt", [[f, gain, 0.0] for f in freqs])
    for name, pair, stop, fine_stop, figure in (
            ("900k", (F1, F2), 2.53e-6, 1.42e-6, near_dbm),
            ("45m", (857.5e6, 902.5e6), 1.11e-6, 0.71e-6, far_dbm)):
        write_two_tone_run(folder / f"iip3_{name}.txt", *pair, stop, gain,
                           figure + error_db, step=28.4e-12)
        write_two_tone_run(folder / f"iip3_{name}_fine.txt", *pair, fine_stop,
                           gain, figure + error_db / 4, step=fine_step)


def test_iip3_is_extrapolated_to_zero_step(tmp_path, monkeypatch, capsys):
    print("IIP3 of +5 and +4 dBm, read 0.4 dB high at 28.4 ps and 0.1 dB "
          "high at 14.2 ps")
    from zamterm import post
    write_iip3_runs(tmp_path, 5.0, 4.0, 0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["iip3"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in
                capsys.readouterr().out.splitlines() if " = " in line)}
    assert figures["iip3_900k_dbm"] == pytest.approx(5.0, abs=0.005)
    assert figures["iip3_45m_dbm"] == pytest.approx(4.0, abs=0.005)
    assert figures["spread_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["step_error_900k_db"] == pytest.approx(0.4, abs=0.005)
    assert figures["step_error_45m_db"] == pytest.approx(0.4, abs=0.005)
    assert figures["step_ps"] == pytest.approx(28.4)


def test_iip3_refuses_a_fine_run_at_other_than_half_the_step(tmp_path,
                                                             monkeypatch):
    print("fine runs at 28.4 ps, the step of the main runs")
    from zamterm import post
    write_iip3_runs(tmp_path, 5.0, 4.0, 0.4, fine_step=28.4e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["iip3"]) == 1


def test_iip3_of_the_900k_pair_alone(tmp_path, monkeypatch, capsys):
    print("mismatch sample: 900 kHz pair alone at +3 dBm, read 0.4 dB high "
          "at 28.4 ps")
    from zamterm import post
    write_iip3_runs(tmp_path, 3.0, 6.0, 0.4)
    for name in ("iip3_45m.txt", "iip3_45m_fine.txt"):
        (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SPACINGS", "1")
    assert post.main(["iip3"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in
                capsys.readouterr().out.splitlines() if " = " in line)}
    assert figures["iip3_900k_dbm"] == pytest.approx(3.0, abs=0.005)
    assert figures["step_error_900k_db"] == pytest.approx(0.4, abs=0.005)
    assert "iip3_45m_dbm" not in figures and "spread_db" not in figures


def test_iip3_of_both_pairs_needs_the_45m_runs(tmp_path, monkeypatch):
    print("both pairs asked for, 45 MHz runs missing")
    from zamterm import post
    write_iip3_runs(tmp_path, 3.0, 6.0, 0.4)
    (tmp_path / "iip3_45m_fine.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SPACINGS", raising=False)
    assert post.main(["iip3"]) == 1


@pytest.mark.parametrize("text", ["3", "0", "one", ""])
def test_iip3_refuses_an_unknown_pair_count(tmp_path, monkeypatch, text):
    print(f"spacings={text!r}")
    from zamterm import post
    write_iip3_runs(tmp_path, 3.0, 6.0, 0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SPACINGS", text)
    assert post.main(["iip3"]) == 1


def two_tone_signal(time, f1, f2, gain, iip3_dbm):
    """Output of tones of -20 dBm through gain with IM3 for iip3_dbm."""
    tone = gain * measure.source_peak_from_dbm(-20.0) / 2
    im3 = gain * measure.source_peak_from_dbm(-60.0 - 2 * iip3_dbm) / 2
    return (tone * np.cos(2 * np.pi * f1 * time + 0.3)
            + tone * np.cos(2 * np.pi * f2 * time - 1.1)
            + im3 * np.cos(2 * np.pi * (2 * f1 - f2) * time + 2.0)
            + im3 * np.cos(2 * np.pi * (2 * f2 - f1) * time - 0.4))


def test_resbias_extrapolates_each_stage(tmp_path, monkeypatch, capsys):
    print("looped +5 dBm and resistor -3 dBm, read 0.6 and 0.2 dB high at "
          "28.4 ps and a quarter of that at 14.2 ps")
    from zamterm import post
    gains = (0.5, 0.4)
    rows = [[f, gains[0], 0.0, f, gains[1], 0.0]
            for f in (878.4e6, 879.3e6, 880.2e6, 881.1e6)]
    np.savetxt(tmp_path / "resbias_gain.txt", rows)
    for name, step, stop, share in (("resbias_tran", 28.4e-12, 2.53e-6, 1.0),
                                    ("resbias_fine", 14.2e-12, 1.42e-6, 0.25)):
        time = step * np.arange(int(round(stop / step)) + 1)
        looped = two_tone_signal(time, F1, F2, gains[0], 5.0 + 0.6 * share)
        resistor = two_tone_signal(time, F1, F2, gains[1], -3.0 + 0.2 * share)
        np.savetxt(tmp_path / f"{name}.txt",
                   np.column_stack([time, looped, time, resistor]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["resbias"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in
                capsys.readouterr().out.splitlines() if " = " in line)}
    assert figures["iip3_loop_dbm"] == pytest.approx(5.0, abs=0.005)
    assert figures["iip3_resistor_dbm"] == pytest.approx(-3.0, abs=0.005)
    assert figures["advantage_db"] == pytest.approx(8.0, abs=0.01)
    assert figures["step_error_loop_db"] == pytest.approx(0.6, abs=0.005)
    assert figures["step_error_resistor_db"] == pytest.approx(0.2, abs=0.005)


def test_two_tone_runs_at_other_steps_are_refused():
    print("a bench whose two pairs ran at 14.2 and 7.1 ps")
    from zamterm import post
    with pytest.raises(MeasureError):
        post.same_step({"step_s": 14.2e-12}, {"step_s": 7.1e-12})
    assert post.same_step({"step_s": 14.2e-12},
                          {"step_s": 14.2e-12}) == pytest.approx(14.2)


@pytest.mark.parametrize("freq,expected", [(880e6, 20 * np.log10(5.0)),
                                           (881e6, None)])
def test_core_gain_at_880_mhz(tmp_path, monkeypatch, capsys, freq, expected):
    print(f"core gain of 5 at {freq / 1e6:.0f} MHz")
    from zamterm import post
    np.savetxt(tmp_path / "core.txt", [[freq, 3.0, -4.0]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if expected is None:
        assert post.main(["core"]) == 1
        return
    assert post.main(["core"]) == 0
    figures = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["gain_db"]) == pytest.approx(expected, abs=1e-4)


def test_post_fails_on_an_empty_run(tmp_path, monkeypatch):
    print("every bench's figures need their files")
    from zamterm import post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main([bench]) == 1
    assert post.main(["nobench"]) == 2


def test_runtimes_fail_without_runs(tmp_path):
    print("run times of a missing or empty sign-off run")
    from zamterm import runtimes
    assert runtimes.main([str(tmp_path / "absent")]) == 1
    (tmp_path / "job" / "typ").mkdir(parents=True)
    assert runtimes.main([str(tmp_path)]) == 1
    (tmp_path / "job" / "typ" / "run.log.cmd").write_text("ngspice\n")
    assert runtimes.main([str(tmp_path)]) == 0


def test_runtimes_time_command_benches(tmp_path, capsys):
    print("a command bench's run is timed from command.log.cmd")
    from zamterm import runtimes
    run = tmp_path / "model" / "typ"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 -m zamterm.modelbench\n")
    (run / "model.json").write_text("{}\n")
    assert runtimes.main([str(tmp_path)]) == 0
    assert "model" in capsys.readouterr().out


# Floor beside IM3

def beside_low(time, amplitude):
    """A tone half a bin below the lower IM3 product, on no bin of one beat."""
    return amplitude * np.cos(2 * np.pi * (2 * F1 - F2 - 0.45e6) * time + 0.7)


def test_floor_reads_a_half_bin_tone():
    print("floor from a tone half a bin beside IM3")
    time = jittered_time(2.6e-6, 28e-12)
    signal = two_tone(time, 0.1, 0.05, 1e-5, 1e-5) + beside_low(time, 5e-8)
    floor = measure.floor_dbc(time, signal, F1, F2, 0.3e-6, BEAT)
    # against the smaller tone, 0.05
    assert floor == pytest.approx(20 * np.log10(5e-8 / 0.05), abs=0.2)
    low, high = measure.im3_dbc(time, signal, F1, F2, 0.3e-6 + BEAT, BEAT)
    assert low == pytest.approx(-74.0, abs=0.05)
    assert high == pytest.approx(-74.0, abs=0.05)


def test_floor_sees_a_drifting_tone():
    print("floor from a tone whose amplitude drifts by 1e-4 a beat")
    time = jittered_time(2.6e-6, 28e-12)
    drift = 1 + 1e-4 * (time - 0.3e-6) / BEAT
    signal = two_tone(time, 0.1 * drift, 0.1, 0.0, 0.0)
    floor = measure.floor_dbc(time, signal, F1, F2, 0.3e-6, BEAT)
    # a ramp of 2e-4 over two beats leaks 2e-4/(2 pi) into the half bin next
    # to the tone, twice what the ramp of one beat leaks into the IM3 bin
    assert floor == pytest.approx(20 * np.log10(2e-4 / (2 * np.pi)), abs=0.2)
    low, _ = measure.im3_dbc(time, signal, F1, F2, 0.3e-6 + BEAT, BEAT)
    assert low == pytest.approx(20 * np.log10(1e-4 / (2 * np.pi)), abs=0.2)


@pytest.mark.parametrize("a_low, a_high, side", [(2e-5, 1e-6, 0),
                                                 (1e-6, 2e-5, 1)])
def test_floor_margin_takes_the_side_of_the_figure(a_low, a_high, side):
    time = jittered_time(2.6e-6, 28e-12)
    signal = two_tone(time, 0.1, 0.1, a_low, a_high) + beside_low(time, 1e-8)
    gains = {f: 1.0 for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}
    result = measure.converged_iip3(time, signal, F1, F2, gains,
                                    0.3e-6 + 2 * BEAT, BEAT)
    assert result["im3_dbc"] == pytest.approx(
        result["im3_sides_dbc"][side], abs=1e-9)
    assert result["im3_dbc"] == pytest.approx(20 * np.log10(2e-5 / 0.1),
                                              abs=0.05)
    assert result["floor_margin_db"] == pytest.approx(
        result["im3_dbc"] - result["floor_dbc"], abs=1e-9)


def test_im3_near_the_floor_fails():
    print("IM3 only 16 dB above the leakage of a drifting tone")
    time = jittered_time(2.6e-6, 28e-12)
    drift = 1 + 1e-4 * (time - 0.3e-6) / BEAT
    signal = two_tone(time, 0.1 * drift, 0.1, 2e-5, 2e-5)
    gains = {f: 1.0 for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}
    with pytest.raises(MeasureError, match="floor"):
        measure.converged_iip3(time, signal, F1, F2, gains,
                               0.3e-6 + 2 * BEAT, BEAT)


def test_floor_window_past_the_run_fails():
    time = jittered_time(2.0e-6, 28e-12)
    signal = two_tone(time, 0.1, 0.1, 1e-5, 1e-5)
    with pytest.raises(MeasureError):
        measure.floor_dbc(time, signal, F1, F2, 0.3e-6, BEAT)


def test_step_floor_is_the_change_of_im3():
    print("IM3 that moves by 1e-7 between the two steps")
    time = jittered_time(2.6e-6, 28e-12)
    half = jittered_time(2.6e-6, 14e-12, seed=2)
    run = (time, two_tone(time, 0.1, 0.05, 1e-5, 1e-5))
    rerun = (half, two_tone(half, 0.1, 0.05, 1e-5, 1e-5 + 1e-7))
    floor = measure.step_floor_dbc(run, rerun, F1, F2, 0.3e-6 + BEAT, BEAT)
    assert floor == pytest.approx(20 * np.log10(1e-7 / 0.05), abs=0.3)
