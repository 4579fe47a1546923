"""Second-harmonic termination bench."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from model import volterra
from zamterm import measure, modelbench, post
from zamterm.measure import MeasureError
from zamterm.modelbench import log, plain, run_ngspice

F_DESIGN = 2 * post.F_RF
SECOND_BAND = (1.6e9, 1.9e9)
RATIO = 20.0
PAIRS = {"900k": post.NEAR, "45m": post.FAR}
ELEMENTS = {"near": ["900k"], "band": ["900k", "45m"]}
SECOND_NAMES = ("2f1", "f1+f2", "2f2")

# Trap inductance of each element, resonated at 880 MHz. The band element's
# trap is larger, so the 45 MHz pair's tones and IM3 products stay blocked,
# and its series capacitor is small, so 45 MHz stays blocked.
TRAP_HENRY = {"near": 2e-9, "band": 50e-9}
SERIES_FARAD_BAND = 0.4e-12
LEAST_SERIES_OHM = 20.0

# The two-tone runs as the iip3 bench does (modelbench.TWO_TONE_STEP and
# TWO_TONE_OPTIONS): at a fixed step and again at half of it to the end of
# the first window, extrapolated to zero step by post.extrapolated. Under
# the header's reltol of 1e-4 and 28.4 ps alone, one termination read +9.2
# and +3.3 dBm with and without a decoupled probe branch, and 8.8 dBm both
# ways at 14.2 ps.

# A target whose conductance lies this close below the base's own is taken
# on the lossless rim, with no resistor in the element.
RIM_SHARE = 0.01


def mixing_frequencies(f1, f2):
    """Every frequency at which a two-tone test mixes, by name."""
    if not 0 < f1 < f2:
        raise MeasureError("tones must satisfy 0 < f1 < f2")
    return {"f2-f1": f2 - f1, "f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2,
            "2f2-f1": 2 * f2 - f1, "2f1": 2 * f1, "f1+f2": f1 + f2,
            "2f2": 2 * f2}


# Test element

def element_impedance(values, freq):
    """R, Ls and Cs in series with Lt || Ct, from the base to ground."""
    omega = 2 * np.pi * float(freq)
    trap = 1 / (1j * omega * values["lt"]) + 1j * omega * values["ct"]
    if trap == 0:
        return complex(np.inf, np.inf)
    return (values["r"] + 1 / (1j * omega * values["cs"])
            + 1j * omega * values["ls"] + 1 / trap)


def needed_element(z_target, z_base):
    """The shunt impedance that turns z_base into z_target.

    A shunt element can only add conductance, so a target below the base's
    own conductance is refused, and one within RIM_SHARE below it is moved
    onto the rim, where the element is lossless.
    """
    z_target, z_base = complex(z_target), complex(z_base)
    if not (np.isfinite(z_target) and np.isfinite(z_base)):
        raise MeasureError("termination is not finite")
    admittance = 1 / z_target - 1 / z_base
    if abs(admittance) < 1e-9:
        raise MeasureError("the target is the base's own termination")
    own = (1 / z_base).real
    if admittance.real < -RIM_SHARE * own:
        raise MeasureError(
            f"{z_target:.4g} ohm needs {1e3 * (1 / z_target).real:.4g} mS, "
            f"below the base's own {1e3 * own:.4g} mS, which no shunt "
            "element reaches")
    if admittance.real < 0:
        admittance = complex(0, admittance.imag)
    return 1 / admittance


def design_element(kind, z_element, freq=F_DESIGN):
    """Element values that give z_element at freq."""
    if kind not in TRAP_HENRY:
        raise MeasureError(f"unknown test element {kind!r}")
    z_element = complex(z_element)
    if z_element.real < 0:
        raise MeasureError("a passive element has no negative resistance")
    omega = 2 * np.pi * freq
    lt = TRAP_HENRY[kind]
    ct = 1 / ((2 * np.pi * post.F_RF) ** 2 * lt)
    trap = omega * lt / (1 - omega ** 2 * lt * ct)
    series = z_element.imag - trap

    # choose the series capacitor, then the inductor that trims the rest
    if kind == "band":
        cs = SERIES_FARAD_BAND
    elif series <= -LEAST_SERIES_OHM:
        cs = -1 / (omega * series)
    else:
        cs = 1 / (omega * LEAST_SERIES_OHM)
    ls = (series + 1 / (omega * cs)) / omega
    if ls < -1e-15:
        raise MeasureError(f"the {kind} element cannot reach "
                           f"{complex(z_element):.4g} ohm")
    if ls < 1e-15:
        ls = 0.0
    return {"r": z_element.real, "ls": ls, "cs": cs, "lt": lt, "ct": ct}


def mixing_table(values, base_at, f1, f2):
    """Element and base impedance at each mixing frequency, with refusals.

    base_at(freq) gives the base's own termination. Every frequency but the
    three second-order ones must see the element at least RATIO times above
    it, so that only the termination at 2w moves.
    """
    rows = []
    refusals = []
    for name, freq in mixing_frequencies(f1, f2).items():
        z_element = complex(element_impedance(values, freq))
        z_base = complex(base_at(freq))
        ratio = abs(z_element) / abs(z_base)
        rows.append({"name": name, "freq": freq, "element": z_element,
                     "base": z_base, "ratio": ratio})
        if name not in SECOND_NAMES and not ratio >= RATIO:
            refusals.append(f"{name} ({freq / 1e6:.4f} MHz): element "
                            f"{abs(z_element):.4g} ohm is {ratio:.3g} times "
                            f"the base's {abs(z_base):.4g} ohm")
    return rows, refusals


def element_lines(values):
    lines = ["* second-harmonic test element, bench only"]
    if values["r"] > 0:
        lines += [f"R2w base n2w_a {values['r']:.9g}",
                  f"C2ws n2w_a n2w_b {values['cs']:.9g}"]
    else:
        lines.append(f"C2ws base n2w_b {values['cs']:.9g}")
    if values["ls"] > 0:
        lines.append(f"L2ws n2w_b n2w_c {values['ls']:.9g}")
    else:
        lines.append("V2ws n2w_b n2w_c dc 0")
    lines += [f"L2wt n2w_c 0 {values['lt']:.9g}",
              f"C2wt n2w_c 0 {values['ct']:.9g}"]
    return "\n".join(lines) + "\n"


# Parameters from signoff

def point_parameters(environ=os.environ):
    """Target termination at 2w and the element kind, from --at settings.

    The kind is a number, band=0 for the near element and band=1 for the
    band element, because signoff writes every setting into the decks'
    headers as a .param.
    """
    found = {}
    for name in ("r2w", "x2w", "band"):
        key = f"SIGNOFF_{name.upper()}"
        if key not in environ:
            raise MeasureError(f"{key} is not set (give --at {name}=...)")
        found[name] = environ[key].strip()
    try:
        r, x = float(found["r2w"]), float(found["x2w"])
    except ValueError as error:
        raise MeasureError(f"r2w or x2w is not a number: {error}") from error
    if not (np.isfinite(r) and np.isfinite(x)) or r < 0:
        raise MeasureError("r2w must be a resistance of 0 ohm or more")
    kinds = {"0": "near", "1": "band", "0.0": "near", "1.0": "band"}
    if found["band"] not in kinds:
        raise MeasureError(f"band must be 0 or 1, not {found['band']!r}")
    return complex(r, x), kinds[found["band"]]


# Transistors

def two_tone_runs(folder, header, netlist, extra, pairs):
    """Both IM3 sides of each pair, with the element in the testbed."""
    gains = []
    for name in pairs:
        gains += post.products(*PAIRS[name])
    # Sparse 1.3, because KLU lost the operating point at fast_cold with
    # some elements
    step = modelbench.two_tone_step()
    options = modelbench.TWO_TONE_OPTIONS.replace(" klu", "")
    lines = [f".options {options}",
             ".param ptone=-35",
             ".param vtone={sqrt(8*50*1e-3*10**(ptone/10))}",
             ".param near=1 far=0"]
    lines += [f"Vt1 src n1 dc 0 ac 2 sin(0 {{near*vtone}} {post.NEAR[0]:.6g})",
              f"Vt2 n1 n2 dc 0 sin(0 {{near*vtone}} {post.NEAR[1]:.6g})",
              f"Vt3 n2 n3 dc 0 sin(0 {{far*vtone}} {post.FAR[0]:.6g})",
              f"Vt4 n3 0 dc 0 sin(0 {{far*vtone}} {post.FAR[1]:.6g})",
              ".control",
              "set appendwrite",
              "shell rm -f second_gain.txt",
              f"foreach freq {' '.join(f'{f:.6g}' for f in gains)}",
              "  ac lin 1 $freq $freq",
              "  wrdata second_gain.txt v(out)",
              "end",
              "unset appendwrite"]
    fine = step / 2
    if "900k" in pairs:
        lines += [f"tran {step:.4g} 2.53e-6 0 {step:.4g}",
                  "wrdata second_900k.txt v(out)",
                  f"tran {fine:.4g} 1.42e-6 0 {fine:.4g}",
                  "wrdata second_900k_fine.txt v(out)"]
    if "45m" in pairs:
        lines += ["alterparam near=0", "alterparam far=1", "reset",
                  f"tran {step:.4g} 1.11e-6 0 {step:.4g}",
                  "wrdata second_45m.txt v(out)",
                  f"tran {fine:.4g} 0.71e-6 0 {fine:.4g}",
                  "wrdata second_45m_fine.txt v(out)"]
    lines += [".endc", ".end"]
    deck = modelbench.preamble("second-harmonic test element, two tones",
                               header, netlist, extra=extra)
    run_ngspice(folder, "second_twotone", deck + "\n".join(lines) + "\n")

    (table,) = post.gain_table(folder / "second_gain.txt")
    results = {}
    for name in pairs:
        result = post.extrapolated(folder, f"second_{name}.txt",
                                   f"second_{name}_fine.txt", table,
                                   PAIRS[name])
        time, (out,) = measure.read_wrdata(folder / f"second_{name}.txt", 1)
        end, period = post.beat_windows(PAIRS[name])
        result["im3_dbc"] = measure.relative_floor_dbc(
            time, out, *PAIRS[name], end - period, period)
        results[name] = result
    return results


def base_termination(network, freq):
    return 1 / network.at(freq)[1][0].sum()


def flat_second(network, impedance):
    """network.at with the base branch held at impedance from 1.6 to 1.9 GHz."""
    def at(freq):
        omega, y, currents = network.at(freq)
        if SECOND_BAND[0] <= freq <= SECOND_BAND[1]:
            y = np.array(y, dtype=complex)
            y[0, 0] += 1 / impedance - y[0].sum()
        return omega, y, currents
    return at


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true",
                        help="leave out the transistor two-tone")
    args = parser.parse_args(argv)
    folder, header, netlist_path = modelbench.signoff_inputs()
    target, kind = point_parameters()
    pairs = ELEMENTS[kind]
    log(f"second bench: target {target.real:g}{target.imag:+g}j ohm at 2w, "
        f"{kind} element, {1e12 * modelbench.port_capacitance():g} pF port")

    # device parameters at the circuit's own bias
    netlist = Path(netlist_path).read_text()
    units = modelbench.q1_units(netlist)
    op = modelbench.operating_point(folder, header, netlist_path, units)
    sweep = modelbench.dc_sweep(folder, header, netlist_path, units, op,
                                modelbench.units_kelvin(op, units))
    device = modelbench.stage_parameters(op, units, sweep)
    stage = volterra.Stage(
        g1=device["g1"], g2=device["g2"], g3=device["g3"],
        r_base=device["r_base"], r_emitter=device["r_emitter"],
        beta=device["beta"], tau_f=device["tau_f"],
        c_je=device["c_junction"], c_mu=device["c_mu"])

    # the base's own terminations, then the element that moves 2w alone
    network_netlist = folder / "network.spice"
    network_netlist.write_text(modelbench.without_units(netlist, units))
    own = modelbench.network(folder, header, network_netlist)
    design_freq = sum(PAIRS[pairs[-1]])
    z_own = base_termination(own, design_freq)
    z_element = needed_element(target, z_own)
    values = design_element(kind, z_element, design_freq)
    log(f"second bench: base's own {z_own:.4g} ohm at "
        f"{design_freq / 1e6:g} MHz, element {z_element:.4g} ohm: "
        + ", ".join(f"{k}={v:.4g}" for k, v in values.items()))

    # print the element against the base at every mixing frequency
    tables = {}
    refusals = []
    for name, pair in PAIRS.items():
        rows, faults = mixing_table(values, lambda f: base_termination(own, f),
                                    *pair)
        tables[name] = rows
        log(f"second bench: {name} pair, element against the base's own")
        for row in rows:
            log(f"  {row['name']:>7} {row['freq'] / 1e6:10.4f} MHz  element "
                f"{row['element'].real:9.4g}{row['element'].imag:+10.4g}j  "
                f"base {row['base'].real:8.4g}{row['base'].imag:+9.4g}j  "
                f"ratio {row['ratio']:9.4g}")
        if name in pairs:
            refusals += [f"{name} pair: {fault}" for fault in faults]
        elif faults:
            log(f"second bench: {name} pair not run with the {kind} element "
                f"({faults[0]})")
    if refusals:
        raise MeasureError("test element refused: " + "; ".join(refusals))

    # terminations with the element in, in the same run
    extra = element_lines(values)
    loaded = modelbench.network(folder, header, network_netlist, extra=extra,
                                name="second_net")
    seconds = {name: {label: base_termination(loaded, freq)
                      for label, freq in mixing_frequencies(*PAIRS[name]).items()
                      if label in SECOND_NAMES}
               for name in pairs}
    band = [f for f in loaded.freq if SECOND_BAND[0] <= f <= SECOND_BAND[1]]
    curve = [[f, base_termination(loaded, f), base_termination(own, f)]
             for f in band]

    # model with the element's own Z(f), and with a flat termination
    model = {name: volterra.two_tone_iip3(stage, loaded.at, *PAIRS[name])
             for name in pairs}
    flat = {name: volterra.two_tone_iip3(stage, flat_second(own, target),
                                         *PAIRS[name])
            for name in pairs}

    sim = {} if args.model_only else two_tone_runs(
        folder, header, netlist_path, extra, pairs)

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "cport": modelbench.port_capacitance(),
        "element_kind": kind, "target": target, "element": values,
        "design_freq": design_freq, "own_second": z_own,
        "own_network": own.record(), "tables": tables, "seconds": seconds,
        "curve": curve, "stage": modelbench.asdict(stage),
        "model": model, "flat_model": flat,
        "sim": {name: {key: result[key] for key in
                       ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm",
                        "window_change_db", "im3_dbc", "step_error_db")}
                for name, result in sim.items()},
    }
    (folder / "second.json").write_text(json.dumps(plain(record), indent=1))

    report = post.report
    report("target_r_ohm", target.real)
    report("target_x_ohm", target.imag)
    for name in pairs:
        centre = seconds[name]["f1+f2"]
        report(f"z2w_{name}_r_ohm", centre.real)
        report(f"z2w_{name}_x_ohm", centre.imag)
        if name == "45m":
            for label in ("2f1", "2f2"):
                tag = label.replace("2f", "f")
                report(f"z2w_{name}_{tag}_r_ohm", seconds[name][label].real)
                report(f"z2w_{name}_{tag}_x_ohm", seconds[name][label].imag)
        report(f"model_{name}_low_dbm", model[name]["iip3_lower_dbm"])
        report(f"model_{name}_high_dbm", model[name]["iip3_upper_dbm"])
        report(f"model_{name}_dbm", model[name]["iip3_dbm"])
        report(f"flat_{name}_dbm", flat[name]["iip3_dbm"])
        if name not in sim:
            continue
        report(f"sim_{name}_low_dbm", sim[name]["iip3_low_dbm"])
        report(f"sim_{name}_high_dbm", sim[name]["iip3_high_dbm"])
        report(f"sim_{name}_dbm", sim[name]["iip3_dbm"])
        report(f"im3_{name}_dbc", sim[name]["im3_dbc"])
        report(f"window_change_{name}_db", sim[name]["window_change_db"])
        report(f"step_error_{name}_db", sim[name]["step_error_db"])
        report(f"error_{name}_db",
               abs(model[name]["iip3_dbm"] - sim[name]["iip3_dbm"]))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, volterra.ModelError, OSError, KeyError) as error:
        print(f"second bench failed: {error}", file=sys.stderr)
        sys.exit(1)
