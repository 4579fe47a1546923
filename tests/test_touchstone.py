"""Touchstone conversion on networks with known S-parameters."""

import numpy as np
import pytest
import skrf

from zamterm import touchstone
from zamterm.measure import MeasureError

FREQ = np.linspace(100e6, 3e9, 30)
CELLS = """* The cells of bench touchstone
* lna_core, extracted by the project
* lna_core
.subckt lna_core vcc gnd base emit coll out rep_b rep_c selft=1
.ends
* bias_amp
.subckt bias_amp vcc gnd rep_c rep_b bias ntail mode pd
.ends
"""


def write_drive(path, v1, i1, v2, i2):
    columns = []
    for vector in (v1, i1, v2, i2):
        columns += [FREQ, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_folder(tmp_path, drives_by_mode, corner="typ"):
    folder = tmp_path / "run" / "spec" / "touchstone" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.temp 27\n")
    (folder / "cells.spice").write_text(CELLS)
    for mode, drives in drives_by_mode.items():
        for number, drive in enumerate(drives, start=1):
            write_drive(folder / f"touchstone_{mode}_{number}.txt", *drive)
    return tmp_path / "run"


def series_resistor(resistance):
    """Both drives of a series resistor, with the port 1 DC block as the idle end."""
    block = 50 + 1 / (2j * np.pi * FREQ * 10e-12)
    emf = 2.0

    # drive port 1 through the block, port 2 into 50 ohm
    loop = emf / (block + resistance + 50)
    first = (emf - block * loop, loop, 50 * loop, -loop)

    # drive port 2 through 50 ohm, port 1 into the block
    loop = emf / (50 + resistance + block)
    second = (block * loop, -loop, emf - 50 * loop, loop)
    return [first, second]


def from_s(s, incident):
    """Port voltages and currents of a network S under two drives of waves."""
    root = np.sqrt(50.0)
    drives = []
    for a in incident:
        b = s @ a
        voltage, current = root * (a + b), (a - b) / root
        points = np.ones(len(FREQ))
        drives.append((voltage[0] * points, current[0] * points,
                       voltage[1] * points, current[1] * points))
    return drives


def unilateral():
    """A gain stage that is not reciprocal, with unequal S11 and S22."""
    s = np.array([[0.1 + 0.2j, 0.01], [-3.0 + 1.0j, 0.3j]])
    incident = [np.array([1.0, 0.2 - 0.1j]), np.array([0.05j, 0.8])]
    return s, from_s(s, incident)


# Known networks

def test_series_resistor(tmp_path):
    print("series 50 ohm resistor, port 1 through a 10 pF block")
    drives = series_resistor(50.0)
    folder = run_folder(tmp_path, {"high": drives, "low": drives})
    written = touchstone.convert(folder, "typ", tmp_path / "out", date="2000-01-01")
    assert [path.name for path in written] == ["zamterm_typ_high.s2p",
                                               "zamterm_typ_low.s2p"]

    network = skrf.Network(str(written[0]))
    assert network.f == pytest.approx(FREQ)
    assert network.z0 == pytest.approx(np.full((len(FREQ), 2), 50.0))
    expected = np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]])
    assert np.allclose(network.s, expected, atol=1e-9)


def test_orientation_of_a_gain_stage(tmp_path):
    print("non-reciprocal network from arbitrary incident waves")
    s, drives = unilateral()
    folder = run_folder(tmp_path, {"high": drives, "low": drives})
    written = touchstone.convert(folder, "typ", tmp_path / "out")
    network = skrf.Network(str(written[0]))
    assert np.allclose(network.s, s, atol=1e-9)
    assert abs(network.s[0, 1, 0]) == pytest.approx(abs(-3.0 + 1.0j))


def test_header(tmp_path):
    drives = series_resistor(50.0)
    folder = run_folder(tmp_path, {"high": drives, "low": drives}, "slow_hot")
    written = touchstone.convert(folder, "slow_hot", tmp_path / "out",
                                 date="2000-01-01")
    text = written[1].read_text()
    assert "!corner slow_hot (tt, 1.2 V, 27 C), low gain (mode = 0)" in text
    assert "!reference impedance 50 ohm at both ports" in text
    assert "!netlist: lna_core extracted; bias_amp schematic" in text
    assert "ngspice .ac runs on 2000-01-01" in text
    assert "# Hz S RI R 50" in text


# Missing and broken input

def test_missing_drive_fails(tmp_path):
    drives = series_resistor(50.0)
    folder = run_folder(tmp_path, {"high": drives})
    with pytest.raises(MeasureError):
        touchstone.convert(folder, "typ", tmp_path / "out")


def test_missing_corner_fails(tmp_path):
    drives = series_resistor(50.0)
    folder = run_folder(tmp_path, {"high": drives, "low": drives})
    with pytest.raises(MeasureError):
        touchstone.convert(folder, "fast_cold", tmp_path / "out")


def test_garbled_file_fails(tmp_path):
    drives = series_resistor(50.0)
    folder = run_folder(tmp_path, {"high": drives, "low": drives})
    path = folder / "spec" / "touchstone" / "typ" / "touchstone_low_2.txt"
    path.write_text("1e8 0.5 0.1\n2e8 nan\n")
    with pytest.raises(MeasureError):
        touchstone.convert(folder, "typ", tmp_path / "out")


def test_same_drive_twice_fails(tmp_path):
    first, _ = series_resistor(50.0)
    folder = run_folder(tmp_path, {"high": [first, first], "low": [first, first]})
    with pytest.raises(MeasureError, match="not independent"):
        touchstone.convert(folder, "typ", tmp_path / "out")


def test_cli_fails_without_a_run(tmp_path):
    assert touchstone.main([str(tmp_path), "typ", "--out", str(tmp_path / "out")]) == 1
