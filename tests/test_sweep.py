"""Level sweep fit and its bench figures against sets with known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zamterm import measure, post
from zamterm.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
F1, F2 = 879.3e6, 880.2e6
LEVELS = np.array([-45.0, -40.0, -35.0, -30.0, -25.0])
GAINS = {F1: 4.0, F2: 3.8, 2 * F1 - F2: 4.2, 2 * F2 - F1: 3.6}
STEP = 14.2e-12


def im3_line(levels, iip3_dbm, slope=3.0, pivot_dbm=-35.0):
    """Input-referred IM3 through the 3:1 point of iip3_dbm at the pivot."""
    return 3 * pivot_dbm - 2 * iip3_dbm + slope * (levels - pivot_dbm)


# Fit alone

@pytest.mark.parametrize("iip3_dbm", [0.5, -3.0])
def test_three_to_one_set_gives_its_intercept(iip3_dbm):
    print(f"3:1 IM3 of an IIP3 of {iip3_dbm} dBm")
    fit = measure.intercept_fit(LEVELS, LEVELS, im3_line(LEVELS, iip3_dbm))
    assert fit["iip3_dbm"] == pytest.approx(iip3_dbm, abs=1e-9)
    assert fit["slope"] == pytest.approx(3.0)
    assert fit["neighbour_slopes"] == pytest.approx([3.0] * 4)
    assert measure.slope_faults(fit) == []


def test_intercept_is_taken_on_the_input_axis():
    print("fundamentals 1 dB under the level move the intercept by 0.5 dB")
    fit = measure.intercept_fit(LEVELS, LEVELS - 1.0, im3_line(LEVELS, 0.0))
    assert fit["iip3_dbm"] == pytest.approx(-0.5)


def test_two_and_a_half_to_one_set_is_refused():
    print("2.5:1 IM3")
    fit = measure.intercept_fit(LEVELS, LEVELS,
                                im3_line(LEVELS, 0.0, slope=2.5))
    assert fit["slope"] == pytest.approx(2.5)
    faults = measure.slope_faults(fit)
    assert len(faults) == 5
    assert "fitted" in faults[0]


def test_one_bent_pair_of_levels_is_refused():
    print("3:1 IM3 bent up by 1.5 dB at the top level")
    im3 = im3_line(LEVELS, 0.0)
    im3[-1] += 1.5
    fit = measure.intercept_fit(LEVELS, LEVELS, im3)
    assert abs(fit["slope"] - 3) <= 0.2
    faults = measure.slope_faults(fit)
    assert len(faults) == 1
    assert "from -30 to -25 dBm" in faults[0]


@pytest.mark.parametrize("power,fund,im3", [
    (LEVELS, LEVELS, im3_line(LEVELS, 0.0)[:4]),
    (LEVELS[::-1], LEVELS[::-1], im3_line(LEVELS[::-1], 0.0)),
    (LEVELS, LEVELS, np.where(LEVELS == -35, np.nan, LEVELS)),
    (LEVELS[:2], LEVELS[:2], im3_line(LEVELS[:2], 0.0)),
])
def test_garbled_sets_fail(power, fund, im3):
    with pytest.raises(MeasureError):
        measure.intercept_fit(power, fund, im3)


# Fixed steps

def test_fixed_step_reads_the_step():
    print("ngspice-like time points at 14.2 ps")
    time = fixed_steps(14.2e-12)
    assert measure.fixed_step(time, 0.3e-6, 2.5e-6) == pytest.approx(
        14.2e-12, rel=1e-9)


def test_fixed_step_refuses_a_cut_step():
    print("one step cut to an eighth inside the span, and one outside it")
    time = fixed_steps(14.2e-12)
    inside = np.searchsorted(time, 1.0e-6)
    cut = np.insert(time, inside, time[inside - 1] + 14.2e-12 / 8)
    with pytest.raises(MeasureError):
        measure.fixed_step(cut, 0.3e-6, 2.5e-6)
    outside = np.searchsorted(time, 0.1e-6)
    cut = np.insert(time, outside, time[outside - 1] + 14.2e-12 / 8)
    assert measure.fixed_step(cut, 0.3e-6, 2.5e-6) == pytest.approx(14.2e-12)


def test_fixed_step_fails_outside_the_run():
    with pytest.raises(MeasureError):
        measure.fixed_step(fixed_steps(14.2e-12), 3e-6, 4e-6)


# Simulator floor at the lowest level

def test_floor_of_the_last_window_at_the_lowest_level(tmp_path):
    print("ngspice two-tone of -45 dBm through the port model into 50 ohm")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "tests/cases/floor.sp").read_text()
    assert "10**(-35/10)" in deck
    deck = deck.replace("10**(-35/10)", "10**(-45/10)")
    (tmp_path / "floor.sp").write_text(deck.replace("ROOT", str(ROOT)))
    subprocess.run(["ngspice", "-b", "floor.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=300)
    time, (port,) = measure.read_wrdata(tmp_path / "floor.txt", 1)
    windows_end, period = post.beat_windows((F1, F2))
    floor = measure.relative_floor_dbc(time, port, F1, F2,
                                       windows_end - period, period)
    print(f"floor {floor:.1f} dBc")
    # 25 dB under IM3 at -45 dBm for an IIP3 of +2 dBm (-94 dBc)
    assert floor < -119


# Bench figures from synthetic runs

def synthetic_output(time, level, iip3_low, iip3_high, slope=3.0,
                     im3_scale=(1.0, 1.0)):
    """Output of one level, with each IM3 product scaled as given."""
    tone = measure.source_peak_from_dbm(level) / 2
    low, high = (measure.source_peak_from_dbm(im3_line(level, iip3, slope))
                 / 2 * scale for iip3, scale in zip((iip3_low, iip3_high),
                                                    im3_scale))
    return (GAINS[F1] * tone * np.cos(2 * np.pi * F1 * time + 0.3)
            + GAINS[F2] * tone * np.cos(2 * np.pi * F2 * time - 1.1)
            + GAINS[2 * F1 - F2] * low
            * np.cos(2 * np.pi * (2 * F1 - F2) * time + 2.0)
            + GAINS[2 * F2 - F1] * high
            * np.cos(2 * np.pi * (2 * F2 - F1) * time - 0.4))


def fixed_steps(step):
    """Time points as ngspice writes them: a short ramp, then fixed steps."""
    ramp = step * np.array([0.0, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64])
    return np.concatenate([ramp, np.arange(1, 2.53e-6 / step) * step])


def write_level(path, time, signal):
    np.savetxt(path, np.column_stack([time, signal]), fmt="%.10e")


def write_run(folder, iip3_low, iip3_high, slope=3.0, step=STEP,
              check_step=STEP / 2, check_scale=(1.0, 1.0), fine_scale=None):
    """Gain table, one output waveform a level at fixed steps, and each
    level again at check_step to the end of its first window. The lowest
    level's rerun has its IM3 scaled by check_scale, and every other rerun by
    fine_scale (check_scale if None)."""
    np.savetxt(folder / "sweep_gain.txt",
               [[f, gain, 0.0] for f, gain in GAINS.items()])
    time = fixed_steps(step)
    check_time = fixed_steps(check_step)
    check_time = check_time[check_time <= 1.42e-6]
    for level in LEVELS:
        write_level(folder / f"sweep_{level:.0f}dbm.txt", time,
                    synthetic_output(time, level, iip3_low, iip3_high, slope))
        scale = check_scale if level == LEVELS[0] or fine_scale is None \
            else fine_scale
        write_level(folder / f"sweep_{level:.0f}dbm_fine.txt", check_time,
                    synthetic_output(check_time, level, iip3_low, iip3_high,
                                     slope, scale))


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["sweep"])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines()
                if " = " in line)}
    return status, figures, captured.err


@pytest.mark.parametrize("iip3_low,iip3_high", [(1.0, 3.0), (3.0, 1.0)])
def test_sweep_reports_the_lower_side(tmp_path, monkeypatch, capsys,
                                      iip3_low, iip3_high):
    print(f"synthetic sweep, IIP3 {iip3_low} dBm low side, "
          f"{iip3_high} dBm high side")
    write_run(tmp_path, iip3_low, iip3_high)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["iip3_low_dbm"] == pytest.approx(iip3_low, abs=0.02)
    assert figures["iip3_high_dbm"] == pytest.approx(iip3_high, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(1.0, abs=0.02)
    assert figures["slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["iip3_m35_dbm"] == pytest.approx(1.0, abs=0.02)
    assert figures["im3_low_m45_dbm"] == pytest.approx(
        im3_line(-45.0, iip3_low), abs=0.02)
    # -25 dBm into the tone gains of 3.8 and 4.0, delivered into 1 kohm
    expected = np.mean([-25 + 20 * np.log10(GAINS[f]) - 10 * np.log10(20)
                        for f in (F1, F2)])
    assert figures["fund_out_m25_dbm"] == pytest.approx(expected, abs=0.01)


def test_sweep_refuses_a_shallow_slope(tmp_path, monkeypatch, capsys):
    print("synthetic sweep with 2.5:1 IM3")
    write_run(tmp_path, 1.0, 1.0, slope=2.5)
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures["slope"] == pytest.approx(2.5, abs=0.01)
    assert "outside 3 +/- 0.2" in errors


def test_sweep_fails_without_a_level(tmp_path, monkeypatch, capsys):
    print("synthetic sweep with the -30 dBm run missing")
    write_run(tmp_path, 1.0, 1.0)
    (tmp_path / "sweep_-30dbm.txt").unlink()
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "iip3_dbm" not in figures


def test_sweep_fails_on_a_level_never_applied(tmp_path, monkeypatch, capsys):
    print("synthetic sweep whose -35 dBm run holds the -40 dBm tones")
    write_run(tmp_path, 1.0, 1.0)
    (tmp_path / "sweep_-35dbm.txt").write_bytes(
        (tmp_path / "sweep_-40dbm.txt").read_bytes())
    status, _, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "-35 dBm run" in errors


# Records

def signoff_run(tmp_path, marker="* lna_core, extracted by the project"):
    run = tmp_path / "sweep_run" / "spec" / "sweep" / "typ"
    run.mkdir(parents=True)
    (run / "command.log").write_text("sweep bench\n")
    (run / "cells.spice").write_text(f"* The cells of bench sweep\n{marker}\n")
    return run


def test_record_keeps_a_refused_sweep(tmp_path):
    print("records of a 2.5:1 sweep are written, and the record fails")
    from zamterm import sweep_record
    write_run(signoff_run(tmp_path), 1.0, 1.0, slope=2.5)
    csv, png = tmp_path / "sweep.csv", tmp_path / "sweep.png"
    status = sweep_record.main([str(tmp_path / "sweep_run"), "--command",
                                "make sweep", "--csv", str(csv),
                                "--png", str(png)])
    assert status == 1
    lines = csv.read_text().splitlines()
    assert lines[0].startswith("# Generated by zamterm/sweep_record.py")
    assert "`make sweep`" in lines[0]
    assert lines[0].endswith("extracted lna_core, typical")
    assert "refused" in lines[2]
    assert "rerun at 7.1 ps" in lines[3]
    rows = [line.split(",") for line in lines[lines.index(
        ",".join(sweep_record.COLUMNS)) + 1:]]
    assert [float(row[0]) for row in rows] == list(LEVELS)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"tEXt" in png.read_bytes() and b"sweep_record" in png.read_bytes()


def test_record_refuses_a_schematic_core(tmp_path):
    print("a run on the core's schematic writes no record")
    from zamterm import sweep_record
    write_run(signoff_run(tmp_path, marker="* lna_core"), 1.0, 1.0)
    csv = tmp_path / "sweep.csv"
    status = sweep_record.main([str(tmp_path / "sweep_run"), "--command",
                                "make sweep", "--csv", str(csv),
                                "--png", str(tmp_path / "sweep.png")])
    assert status == 1
    assert not csv.exists()


# Sweep bench decks

def test_level_deck_applies_its_own_level():
    from zamterm import sweepbench
    deck = sweepbench.level_deck("header.spice", "cells.spice", -40, 7.1e-12,
                                 "_fine", 1.42e-6)
    assert "10**(-40/10)" in deck
    assert "wrdata sweep_-40dbm_fine.txt v(out)" in deck
    assert "tran 7.1e-12 1.42e-06 0 7.1e-12" in deck
    assert ".save v(out)" in deck.splitlines()
    deck = sweepbench.level_deck("header.spice", "cells.spice", -40, 1.42e-11)
    assert "tran 1.42e-11 2.53e-06 0 1.42e-11" in deck
    assert "879.3e+06" in deck or "8.793e+08" in deck


def test_level_deck_keeps_the_step_control_of_the_header():
    print("reltol times trtol in the level deck against 0.1")
    from zamterm import sweepbench
    deck = sweepbench.level_deck("header.spice", "cells.spice", -45, 14.2e-12)
    options = {}
    for line in deck.splitlines():
        if line.startswith(".options"):
            options.update(word.split("=") for word in line.split()[1:]
                           if "=" in word)
    assert float(options["reltol"]) < 1e-4
    assert float(options["reltol"]) * float(options["trtol"]) == \
        pytest.approx(0.1)
    # IM3 at out of the -45 dBm level lies under the default vntol of 1 uV
    assert float(options["vntol"]) <= 1e-10


@pytest.mark.parametrize("environ,step", [
    ({}, 28.4e-12), ({"SIGNOFF_TSTEP": "7.1p"}, 7.1e-12),
    ({"SIGNOFF_TSTEP": "2.84e-11"}, 28.4e-12)])
def test_level_step_from_signoff(environ, step):
    from zamterm import sweepbench
    assert sweepbench.level_step(environ) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("text", ["fast", "100p", "0.5p", ""])
def test_level_step_refuses_a_garbled_setting(text):
    from zamterm import sweepbench
    with pytest.raises(MeasureError):
        sweepbench.level_step({"SIGNOFF_TSTEP": text})


def test_sweep_bench_fails_without_its_netlist(tmp_path, monkeypatch):
    from zamterm import sweepbench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        sweepbench.main()


def test_sweep_refuses_a_step_sensitive_lowest_level(tmp_path, monkeypatch,
                                                      capsys):
    print("lowest level whose IM3 moves by a third at half the step")
    write_run(tmp_path, 2.0, 2.0, check_scale=(4 / 3, 1.0))
    status, figures, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "halving the step" in err
    assert figures["step_change_low_db"] == pytest.approx(
        -10 * np.log10(4 / 3), abs=0.005)


@pytest.mark.parametrize("low_scale,high_scale,worse", [
    (1.05, 0.98, "low"), (0.98, 1.05, "high"), (0.95, 1.02, "low")])
def test_sweep_prints_the_step_change_of_each_side(
        tmp_path, monkeypatch, capsys, low_scale, high_scale, worse):
    print(f"IM3 at half the step scaled by {low_scale} (low side) and "
          f"{high_scale} (high side)")
    write_run(tmp_path, 2.0, 2.0, check_scale=(low_scale, high_scale))
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    # IIP3 falls by half of the IM3 rise in dB. The resampling floor of the
    # 14.2 ps run (near -150 dBc) leaves about 0.006 dB.
    expected = {"low": -10 * np.log10(low_scale),
                "high": -10 * np.log10(high_scale)}
    print(f"step changes {figures['step_change_low_db']:.4f} and "
          f"{figures['step_change_high_db']:.4f} dB")
    assert figures["step_change_low_db"] == pytest.approx(expected["low"],
                                                          abs=0.01)
    assert figures["step_change_high_db"] == pytest.approx(expected["high"],
                                                           abs=0.01)
    assert figures["step_change_db"] == pytest.approx(expected[worse],
                                                      abs=0.01)
    assert figures["step_ps"] == pytest.approx(14.2, abs=1e-6)
    assert figures["check_step_ps"] == pytest.approx(7.1, abs=1e-6)


@pytest.mark.parametrize("scale", [1.03, 0.97])
def test_sweep_moves_every_level_to_zero_step(tmp_path, monkeypatch, capsys,
                                              scale):
    print(f"every level's IM3 scaled by {scale} at half the step")
    write_run(tmp_path, 2.0, 2.0, check_scale=(scale, scale))
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    # Halving moves IIP3 by -10 log(scale); zero step lies 4/3 of that away.
    change = -10 * np.log10(scale)
    print(f"fit {figures['iip3_dbm']:.4f} dBm, step error "
          f"{figures['step_error_db']:.4f} dB")
    assert figures["step_change_db"] == pytest.approx(change, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(2.0 + 4 / 3 * change,
                                                abs=0.02)
    assert figures["iip3_m35_dbm"] == pytest.approx(2.0 + 4 / 3 * change,
                                                    abs=0.02)
    assert figures["step_error_db"] == pytest.approx(-4 / 3 * change,
                                                     abs=0.01)
    assert figures["slope"] == pytest.approx(3.0, abs=0.01)


def test_sweep_refuses_a_check_run_at_the_same_step(tmp_path, monkeypatch,
                                                     capsys):
    print("check run at the levels' own step")
    write_run(tmp_path, 2.0, 2.0, check_step=STEP)
    status, figures, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not half" in err
    assert "step_floor_dbc" not in figures


def test_sweep_refuses_free_steps(tmp_path, monkeypatch, capsys):
    print("the -35 dBm run on jittered steps")
    write_run(tmp_path, 2.0, 2.0)
    rng = np.random.default_rng(1)
    time = np.concatenate([[0.0], np.cumsum(
        STEP * rng.uniform(0.5, 1.0, 200_000))])
    time = time[time <= 2.53e-6]
    write_level(tmp_path / "sweep_-35dbm.txt", time,
                synthetic_output(time, -35.0, 2.0, 2.0))
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not fixed" in err


def test_sweep_refuses_a_cut_step_in_a_check_run(tmp_path, monkeypatch,
                                                 capsys):
    print("the -30 dBm rerun with one step cut inside its first window")
    write_run(tmp_path, 2.0, 2.0)
    time = fixed_steps(STEP / 2)
    time = time[time <= 1.42e-6]
    inside = np.searchsorted(time, 1.0e-6)
    time = np.insert(time, inside, time[inside - 1] + STEP / 16)
    write_level(tmp_path / "sweep_-30dbm_fine.txt", time,
                synthetic_output(time, -30.0, 2.0, 2.0))
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not fixed" in err


def test_sweep_refuses_levels_at_other_steps(tmp_path, monkeypatch, capsys):
    print("the -25 dBm run at half the step of the others")
    write_run(tmp_path, 2.0, 2.0)
    time = fixed_steps(STEP / 2)
    write_level(tmp_path / "sweep_-25dbm.txt", time,
                synthetic_output(time, -25.0, 2.0, 2.0))
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "other steps" in err


def test_sweep_fails_without_its_half_step_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 2.0, 2.0)
    (tmp_path / "sweep_-45dbm_fine.txt").unlink()
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
