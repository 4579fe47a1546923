"""Second-harmonic test element, its refusal and the bench's parameters."""

import math

import numpy as np
import pytest

from zamterm import modelbench, secondbench
from zamterm.measure import MeasureError

F_RF = 880e6
F_SECOND = 1759.5e6


def values(**changes):
    found = dict(r=0.0, ls=0.0, cs=1e-12, lt=2e-9,
                 ct=1 / ((2 * math.pi * F_RF) ** 2 * 2e-9))
    found.update(changes)
    return found


# Element impedance

def test_trap_is_open_at_the_tone_and_capacitive_at_2w():
    print("Lt || Ct at 880 MHz: open there, -j 2 w Lt / 3 at 2w")
    element = values(cs=1e3)
    assert abs(secondbench.element_impedance(element, F_RF)) > 1e9
    omega = 2 * math.pi * F_RF
    z = secondbench.element_impedance(element, 2 * F_RF)
    assert z.imag == pytest.approx(-2 * omega * 2e-9 / 3, rel=1e-6)
    assert z.real == pytest.approx(0.0, abs=1e-9)


def test_series_capacitor_and_resistor():
    print("1 pF and 50 ohm at 1 MHz: 50 - j159.15 kohm, trap negligible")
    z = secondbench.element_impedance(values(r=50.0), 1e6)
    assert z.real == pytest.approx(50.0)
    assert z.imag == pytest.approx(-1 / (2 * math.pi * 1e6 * 1e-12),
                                   rel=1e-4)


@pytest.mark.parametrize("kind", ["near", "band"])
@pytest.mark.parametrize("wanted", [0.7 - 61.3j, 22 - 84j, 5 + 30j,
                                    40 - 400j])
def test_designed_element_gives_its_impedance(kind, wanted):
    print(f"{kind} element designed for {wanted} ohm")
    try:
        element = secondbench.design_element(kind, wanted, F_SECOND)
    except MeasureError:
        # the band element's fixed series capacitor cannot go below its
        # own reactance
        assert kind == "band" and wanted.imag < -300
        return
    assert element["ls"] >= 0 and element["cs"] > 0
    z = secondbench.element_impedance(element, F_SECOND)
    assert z == pytest.approx(wanted, abs=1e-6)


def test_unknown_element_or_negative_resistance_is_refused():
    with pytest.raises(MeasureError):
        secondbench.design_element("wide", -60j)
    with pytest.raises(MeasureError):
        secondbench.design_element("near", -0.7 - 61.3j)


# Termination arithmetic

def test_needed_element_in_parallel_gives_the_target():
    print("the element in parallel with the base's own gives the target")
    base, target = 3.5 + 54.4j, 300 + 300j
    element = secondbench.needed_element(target, base)
    assert 1 / (1 / element + 1 / base) == pytest.approx(target)
    assert element.imag < 0 and element.real > 0

    print("swapped, the lower conductance cannot be reached")
    with pytest.raises(MeasureError):
        secondbench.needed_element(base, target)


def test_conductance_below_the_base_is_refused_or_put_on_the_rim():
    base = 3.5 + 54.4j
    own = (1 / base).real
    print("1.2 mS base: 600+j400 ohm needs 0.92 mS, refused")
    with pytest.raises(MeasureError):
        secondbench.needed_element(600 + 400j, base)

    print("half a percent below: lossless element on the rim")
    target = 1 / complex(0.995 * own, -1 / 700)
    element = secondbench.needed_element(target, base)
    assert element.real == 0.0
    rim = 1 / (1 / element + 1 / base)
    assert (1 / rim).real == pytest.approx(own)


def test_target_equal_to_the_base_is_refused():
    with pytest.raises(MeasureError):
        secondbench.needed_element(50 + 10j, 50 + 10j)
    with pytest.raises(MeasureError):
        secondbench.needed_element(complex("nan"), 50)


def test_mixing_frequencies():
    found = secondbench.mixing_frequencies(857.5e6, 902.5e6)
    assert found["f2-f1"] == pytest.approx(45e6)
    assert found["2f1-f2"] == pytest.approx(812.5e6)
    assert found["2f2-f1"] == pytest.approx(947.5e6)
    assert found["f1+f2"] == pytest.approx(1760e6)
    assert found["2f2"] == pytest.approx(1805e6)
    with pytest.raises(MeasureError):
        secondbench.mixing_frequencies(902.5e6, 857.5e6)


# Refusal

def flat_base(ohm):
    return lambda freq: complex(ohm)


def test_refusal_at_twenty_times_and_not_at_2w():
    print("a 1.5 kohm element on a 100 ohm base: 15 times, refused")
    element = dict(r=1500.0, ls=0.0, cs=1e9, lt=1e-30, ct=0.0)
    rows, refusals = secondbench.mixing_table(element, flat_base(100.0),
                                              879.3e6, 880.2e6)
    assert len(rows) == 8
    assert len(refusals) == 5
    assert not any(name in fault for fault in refusals
                   for name in ("2f1 ", "f1+f2", "2f2 "))

    print("a 2.1 kohm element passes")
    element["r"] = 2100.0
    _, refusals = secondbench.mixing_table(element, flat_base(100.0),
                                           879.3e6, 880.2e6)
    assert refusals == []


def test_near_element_refuses_the_far_pair_only():
    print("near element on a 200 ohm base: 900 kHz clean, 45 MHz refused")
    element = secondbench.design_element("near", -61.3j, F_SECOND)
    _, near = secondbench.mixing_table(element, flat_base(60.0),
                                       879.3e6, 880.2e6)
    _, far = secondbench.mixing_table(element, flat_base(200.0),
                                      857.5e6, 902.5e6)
    assert near == []
    assert any(fault.startswith("f2-f1") for fault in far)


def test_garbled_base_impedance_is_refused():
    element = secondbench.design_element("near", -61.3j, F_SECOND)
    _, refusals = secondbench.mixing_table(element, flat_base(np.nan),
                                           879.3e6, 880.2e6)
    assert len(refusals) == 5


# Parameters from signoff

def test_point_parameters():
    environ = {"SIGNOFF_R2W": "200.0", "SIGNOFF_X2W": "-100",
               "SIGNOFF_BAND": "1.0"}
    assert secondbench.point_parameters(environ) == (200 - 100j, "band")
    environ["SIGNOFF_BAND"] = "0"
    assert secondbench.point_parameters(environ)[1] == "near"


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_R2W": None}, {"SIGNOFF_X2W": "abc"}, {"SIGNOFF_R2W": "-5"},
    {"SIGNOFF_BAND": "2"}, {"SIGNOFF_BAND": None}, {"SIGNOFF_X2W": "inf"}])
def test_missing_or_garbled_point_is_refused(changes):
    environ = {"SIGNOFF_R2W": "200", "SIGNOFF_X2W": "400",
               "SIGNOFF_BAND": "0"}
    for key, value in changes.items():
        if value is None:
            del environ[key]
        else:
            environ[key] = value
    with pytest.raises(MeasureError):
        secondbench.point_parameters(environ)


def test_port_capacitance():
    assert modelbench.port_capacitance({}) == 10e-12
    assert modelbench.port_capacitance({"SIGNOFF_CPORT": "8p"}) == \
        pytest.approx(8e-12)
    assert modelbench.port_capacitance({"SIGNOFF_CPORT": "1e-11"}) == \
        pytest.approx(10e-12)


@pytest.mark.parametrize("text", ["", "8x", "pico", "8", "8n"])
def test_garbled_port_capacitance_is_refused(text):
    with pytest.raises(MeasureError):
        modelbench.port_capacitance({"SIGNOFF_CPORT": text})


# Records of the second bench

def test_runs_without_a_record_are_failures(tmp_path):
    from zamterm import modelsweep
    runs = tmp_path / "spec" / "second"
    (runs / "typ_a").mkdir(parents=True)
    (runs / "typ_a" / "command.log").write_text(
        "second bench failed: second_twotone.sp exited with 1\n")
    (runs / "typ_b").mkdir()
    (runs / "typ_b" / "second.json").write_text("{garbled")
    points, failures = modelsweep.second_points([tmp_path])
    assert [point["run"] for point in points] == ["typ_a", "typ_b"]
    assert "exited with 1" in points[0]["failure"]
    assert len(failures) == 2

    print("an empty folder is a failure too")
    _, failures = modelsweep.second_points([tmp_path / "none"])
    assert len(failures) == 1
