"""Volterra model against known answers and bad inputs."""

import math

import numpy as np
import pytest

from model import volterra
from model.volterra import ModelError, Stage, Terminations
from zamterm import modelbench
from zamterm.measure import MeasureError

VT = 0.025852
IC = 6.6e-3
F_TONE = 880e6


def ideal_stage(**changes):
    values = dict(g1=IC / VT, g2=IC / (2 * VT ** 2), g3=IC / (6 * VT ** 3),
                  r_base=4.0, r_emitter=1.2, beta=300.0, tau_f=0.3e-12,
                  c_je=4.2e-12)
    values.update(changes)
    return Stage(**values)


def flat_terms(z1, z2, f_spacing=0.9e6):
    return Terminations(f_tone=F_TONE, f_spacing=f_spacing,
                        z1_tone=z1, z2_tone=z2, z1_spacing=z1,
                        z2_spacing=z2, z1_second=z1, z2_second=z2)


# Known answers

def test_no_second_order_interaction_leaves_g3():
    print("g2 = 0: epsilon is g3 whatever the terminations")
    stage = ideal_stage(g2=0.0)
    for k_spacing, k_second in [(0.0, 0.0), (3 + 2j, -1j), (0.1, 0.2)]:
        assert volterra.epsilon(stage, k_spacing, k_second) == stage.g3


def test_no_feedback_path_gives_zero_k():
    print("Z2 = 0, beta infinite, tau_F = 0: k vanishes, epsilon is g3")
    stage = ideal_stage(beta=1e30, tau_f=0.0)
    omega = 2 * math.pi * F_TONE
    assert abs(volterra.k(stage, omega, 50.0, 0.0)) < 1e-25
    result = volterra.stage_iip3(stage, flat_terms(50.0, 0.0))
    assert abs(result["epsilon_lower"] - stage.g3) < 1e-9 * stage.g3


def test_bare_device_intercept():
    print("bare device from a resistive source: IIP3 = g1 / (6 Rs g3)")
    stage = ideal_stage(beta=1e30, tau_f=0.0, c_je=0.0, r_base=0.0,
                        r_emitter=0.0)
    source = 50.0
    result = volterra.stage_iip3(stage, flat_terms(source, 0.0))
    expected = 10 * math.log10(stage.g1 / (6 * source * stage.g3) / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=1e-9)


def test_equation_4_when_k_second_is_one_over_g1():
    print("k(2w) = 1/g1 and k(dw) = 0 gives equation 4")
    stage = ideal_stage()
    eps = volterra.epsilon(stage, 0.0, 1 / stage.g1)
    expected = stage.g3 - 2 * stage.g2 ** 2 / (3 * stage.g1)
    assert eps == pytest.approx(expected, rel=1e-12)

    # ideal exponential: the g3 and 1/g1 terms cancel, leaving equation 5
    k_spacing = 0.7 - 0.2j
    eps = volterra.epsilon(stage, k_spacing, 1 / stage.g1)
    assert eps == pytest.approx(-IC ** 2 / (3 * VT ** 4) * k_spacing,
                                rel=1e-9)


def test_strong_degeneration_reaches_k_over_one_over_g1():
    print("section 3 conditions: k(2w) from Table I tends to 1/g1")
    stage = ideal_stage(beta=1e6, tau_f=1e-15, c_je=1e-15)
    omega = 2 * math.pi * 2 * F_TONE
    k_second = volterra.k(stage, omega, 1.0, 1000.0)
    assert abs(k_second * stage.g1 - 1) < 0.01


def test_swapped_sign_in_equation_2_is_caught(monkeypatch):
    print("a model with the sign of equation 2 swapped misses equation 5")
    stage = ideal_stage()
    terms = flat_terms(50.0 + 10j, 0.5 + 5.5j)
    good = volterra.stage_iip3(stage, terms)

    def swapped(stage, k_spacing, k_second):
        return stage.g3 + 2 * stage.g2 ** 2 / 3 * (2 * k_spacing + k_second)

    monkeypatch.setattr(volterra, "epsilon", swapped)
    bad = volterra.stage_iip3(stage, terms)
    assert abs(bad["iip3_dbm"] - good["iip3_dbm"]) > 3


def test_swapped_sign_of_g1_is_refused():
    print("a negative transconductance is refused")
    with pytest.raises(ModelError):
        ideal_stage(g1=-IC / VT)


def test_lower_side_uses_conjugate_spacing_term():
    print("a complex k(dw) splits the two IM3 sides")
    stage = ideal_stage()
    terms = Terminations(f_tone=F_TONE, f_spacing=0.9e6,
                         z1_tone=50 + 5j, z2_tone=0.5 + 5.5j,
                         z1_spacing=200 + 150j, z2_spacing=0.5,
                         z1_second=20 - 25j, z2_second=0.5 + 11j)
    result = volterra.stage_iip3(stage, terms)
    assert result["iip3_lower_dbm"] != pytest.approx(result["iip3_upper_dbm"])
    assert result["iip3_dbm"] == min(result["iip3_lower_dbm"],
                                     result["iip3_upper_dbm"])


def test_referring_to_a_lossy_input_network():
    print("a transfer of 1/2 from the generator costs 6 dB")
    stage = ideal_stage()
    terms = flat_terms(50.0, 1.0)
    full = volterra.stage_iip3(stage, terms)["iip3_dbm"]
    half = volterra.stage_iip3(stage, Terminations(
        **{**terms.__dict__, "transfer": 0.5}))["iip3_dbm"]
    assert full - half == pytest.approx(-6.0206, abs=1e-3)


# Noise

def test_noise_of_collector_shot_alone():
    print("only collector shot noise: NF = 1 + 2qIc / (g1^2 4kT0 Rs)")
    stage = ideal_stage(beta=1e30, tau_f=0.0, c_je=0.0, r_base=0.0,
                        r_emitter=0.0)
    source = 50.0
    y = np.diag([1 / source, 1e6, 1j / 42.0])
    nf, shares = volterra.noise_figure_db(
        stage, 2 * math.pi * F_TONE, y, np.array([1 / source, 0, 0]),
        collector_current=IC, kelvin=290.0)
    factor = 1 + (2 * volterra.ELECTRON * IC / stage.g1 ** 2
                  / (4 * volterra.BOLTZMANN * 290.0 * source))
    assert nf == pytest.approx(10 * math.log10(factor), rel=1e-4)
    assert sum(shares.values()) == pytest.approx(1.0)


# Bad inputs

@pytest.mark.parametrize("name", ["g1", "g3", "r_base", "tau_f", "c_je"])
def test_missing_parameter_is_refused(name):
    print(f"stage without {name}")
    values = ideal_stage().__dict__.copy()
    del values[name]
    with pytest.raises(ModelError, match="missing"):
        Stage.from_dict(values)


@pytest.mark.parametrize("value", ["1.2e-3x", None, float("nan"), "",
                                   float("inf"), True])
def test_garbled_parameter_is_refused(value):
    print(f"g2 = {value!r}")
    values = ideal_stage().__dict__.copy()
    values["g2"] = value
    with pytest.raises(ModelError):
        Stage.from_dict(values)


def test_unknown_parameter_is_refused():
    print("a misspelt parameter name")
    values = ideal_stage().__dict__.copy()
    values["rbb"] = values.pop("r_base")
    with pytest.raises(ModelError):
        Stage.from_dict(values)


def test_garbled_termination_is_refused():
    print("a termination that is not a number")
    with pytest.raises((ModelError, ValueError)):
        flat_terms(complex(float("nan"), 0.0), 1.0)
    with pytest.raises(ModelError):
        flat_terms(50.0, 1.0, f_spacing=-1.0)


def test_bench_refuses_unparsed_scalar():
    print("a garbled value line from ngspice")
    assert modelbench.scalars("MODEL g1 0.25\nnoise\n") == {"g1": 0.25}
    with pytest.raises(MeasureError):
        modelbench.scalars("MODEL g1 0.2.5\n")


def test_bench_finds_units_or_fails():
    print("gain-stage units in a netlist, and a netlist without them")
    netlist = """.subckt lna_core vcc gnd base emit coll out rep_b rep_c
X14 coll base emit gnd npn13g2 nx=1
XQr_1 rep_c rep_b rep_e gnd npn13g2 nx=1
X2 base emit cap_cmim l=51.4u w=51.4u
.ends
"""
    assert modelbench.q1_units(netlist) == ["x14"]
    stripped = modelbench.without_units(netlist, ["x14"])
    assert "* left out by the model bench: X14" in stripped
    assert "XQr_1" in stripped and "X2 base emit" in stripped
    with pytest.raises(MeasureError):
        modelbench.q1_units(netlist.replace("X14", "* X14"))


def test_taylor_fit_of_an_exponential():
    print("g1 to g3 of Is exp(v/VT) from a sampled sweep")
    vbe = np.arange(0.80, 0.90, 0.001)
    current = 1e-15 * np.exp(vbe / VT)
    vbe0 = 0.85
    g1, g2, g3 = modelbench.taylor(vbe, current, vbe0)
    ic = 1e-15 * np.exp(vbe0 / VT)
    assert g1 == pytest.approx(ic / VT, rel=1e-6)
    assert g2 == pytest.approx(ic / (2 * VT ** 2), rel=1e-5)
    assert g3 == pytest.approx(ic / (6 * VT ** 3), rel=1e-4)


# Stage in a three-port

def diagonal_network(z1, z2, z_load, transfer):
    def at(freq):
        y = np.diag([1 / z1, 1 / z2, 1 / z_load])
        return 2 * math.pi * freq, y, np.array([transfer / z1, 0, 0])
    return at


def test_nodal_stage_reduces_to_table_1():
    print("no Cmu, diagonal three-port: A1, k and H of Table I")
    stage = ideal_stage()
    z1, z2, transfer = 45 + 36j, 0.4 + 5.6j, -0.26 - 0.9j
    omega, y, currents = diagonal_network(z1, z2, 42 - 3j, transfer)(F_TONE)
    a1, k_value, h_value = volterra.stage_nodes(stage, omega, y, currents)
    z1_total, z2_total = z1 + stage.r_base, z2 + stage.r_emitter
    assert a1 == pytest.approx(
        volterra.a1(stage, omega, z1_total, z2_total) * transfer, rel=1e-9)
    assert k_value == pytest.approx(
        volterra.k(stage, omega, z1_total, z2_total), rel=1e-9)
    assert h_value == pytest.approx(
        volterra.h(stage, omega, z1_total, z2_total) / transfer, rel=1e-9)


def test_close_tones_give_equation_1():
    print("tones 900 kHz apart in a flat network: equation 1")
    stage = ideal_stage()
    z1, z2, transfer = 45 + 36j, 0.4 + 5.6j, 0.9
    network_at = diagonal_network(z1, z2, 42.0, transfer)
    spread = volterra.two_tone_iip3(stage, network_at, F_TONE - 0.45e6,
                                    F_TONE + 0.45e6)
    terms = Terminations(
        f_tone=F_TONE, f_spacing=0.9e6,
        z1_tone=z1 + stage.r_base, z2_tone=z2 + stage.r_emitter,
        z1_spacing=z1 + stage.r_base, z2_spacing=z2 + stage.r_emitter,
        z1_second=z1 + stage.r_base, z2_second=z2 + stage.r_emitter,
        transfer=transfer)
    centre = volterra.stage_iip3(stage, terms)
    assert spread["iip3_dbm"] == pytest.approx(centre["iip3_dbm"], abs=0.01)


def test_base_collector_capacitance_moves_the_intercept():
    print("Cmu with a 42 ohm load changes A1 and the intercept")
    network_at = diagonal_network(45 + 36j, 0.4 + 5.6j, 42.0, 0.9)
    without = volterra.two_tone_iip3(ideal_stage(), network_at, 879.3e6,
                                     880.2e6)["iip3_dbm"]
    with_cmu = volterra.two_tone_iip3(ideal_stage(c_mu=45e-15), network_at,
                                      879.3e6, 880.2e6)["iip3_dbm"]
    assert abs(with_cmu - without) > 0.1


def test_tones_out_of_order_are_refused():
    print("f2 below f1")
    network_at = diagonal_network(50.0, 1.0, 42.0, 1.0)
    with pytest.raises(ModelError):
        volterra.two_tone_iip3(ideal_stage(), network_at, 880.2e6, 879.3e6)


def test_measured_network_refuses_coarse_points():
    print("the measured three-port interpolates only on its fine grids")
    freq = np.array([0.9e6, 879e6, 880e6, 881e6])
    eye = np.eye(3)
    data = {"source": np.ones((3, 4)) * (0.5 + 0j)}
    for index, drive in enumerate(("base", "emit", "coll")):
        data[drive] = np.tile(eye[:, [index]] * (10.0 + 1j), (1, 4))
    network = modelbench.MeasuredNetwork.__new__(modelbench.MeasuredNetwork)
    network.freq = freq
    network.z = np.stack([data[d].T for d in ("base", "emit", "coll")], axis=2)
    network.open = data["source"].T
    omega, y, currents = network.at(879.5e6)
    assert y == pytest.approx(np.eye(3) / (10.0 + 1j))
    with pytest.raises(MeasureError):
        network.at(450e6)
    with pytest.raises(MeasureError):
        network.at(2e9)


def test_sweep_replaces_the_base_branch_in_its_band_only():
    print("make model's termination sweep touches only its band")
    from zamterm import modelsweep
    y = np.array([[0.02, -0.01, 0.0], [-0.01, 0.5, 0.0], [0.0, 0.0, 0.03]],
                 dtype=complex)

    class Flat:
        def at(self, freq):
            return 2 * math.pi * freq, y, np.zeros(3)

    at = modelsweep.with_base_termination(Flat(), 100.0, 0.0, 100e6)
    replaced = at(0.9e6)[1]
    assert replaced[0].sum() == pytest.approx(1 / 100.0)
    assert replaced[0, 1] == y[0, 1] and replaced[1, 1] == y[1, 1]
    assert np.array_equal(at(880e6)[1], y)
