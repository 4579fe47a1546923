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

def write_run(folder, iip3_low, iip3_high, slope=3.0, seed=1):
    """Gain table and one output waveform a level, on jittered steps."""
    np.savetxt(folder / "sweep_gain.txt",
               [[f, gain, 0.0] for f, gain in GAINS.items()])
    rng = np.random.default_rng(seed)
    steps = 28e-12 * rng.uniform(0.5, 1.0, 200_000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 2.53e-6]
    for level in LEVELS:
        tone = measure.source_peak_from_dbm(level) / 2
        low, high = (measure.source_peak_from_dbm(im3_line(level, iip3, slope))
                     / 2 for iip3 in (iip3_low, iip3_high))
        signal = (GAINS[F1] * tone * np.cos(2 * np.pi * F1 * time + 0.3)
                  + GAINS[F2] * tone * np.cos(2 * np.pi * F2 * time - 1.1)
                  + GAINS[2 * F1 - F2] * low
                  * np.cos(2 * np.pi * (2 * F1 - F2) * time + 2.0)
                  + GAINS[2 * F2 - F1] * high
                  * np.cos(2 * np.pi * (2 * F2 - F1) * time - 0.4))
        np.savetxt(folder / f"sweep_{level:.0f}dbm.txt",
                   np.column_stack([time, signal]), fmt="%.10e")
        if level == LEVELS[0]:
            np.savetxt(folder / f"sweep_{level:.0f}dbm_half.txt",
                       np.column_stack([time, signal]), fmt="%.10e")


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
    rows = [line.split(",") for line in lines[4:]]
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
    deck = sweepbench.level_deck("header.spice", "cells.spice", -40)
    assert "10**(-40/10)" in deck
    assert "wrdata sweep_-40dbm.txt v(out)" in deck
    assert "879.3e+06" in deck or "8.793e+08" in deck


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
    write_run(tmp_path, 2.0, 2.0)
    path = tmp_path / "sweep_-45dbm_half.txt"
    time, signal = np.loadtxt(path, unpack=True)
    low = measure.source_peak_from_dbm(im3_line(-45.0, 2.0)) / 2
    signal += GAINS[2 * F1 - F2] * low / 3 * np.cos(
        2 * np.pi * (2 * F1 - F2) * time + 2.0)
    np.savetxt(path, np.column_stack([time, signal]), fmt="%.10e")
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "halving the step" in err


def test_sweep_fails_without_its_half_step_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 2.0, 2.0)
    (tmp_path / "sweep_-45dbm_half.txt").unlink()
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
