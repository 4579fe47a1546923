"""Model bench: the Volterra model against the transistors at one corner."""

import argparse
import json
import os
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from model import volterra
from zamterm import measure, post
from zamterm.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
F_TONE = (post.NEAR[0] + post.NEAR[1]) / 2
F_SPACING = post.NEAR[1] - post.NEAR[0]
F_SECOND = 2 * F_TONE
SPACINGS = np.geomspace(100e3, 45e6, 25)
SPACINGS_RUN = np.unique(np.concatenate([SPACINGS, [F_SPACING]]))
BANDS = [(780e6, 980e6), (1680e6, 1840e6)]
BAND_STEP = 1e6
DRIVES = {"source": "vs", "base": "ibase", "emit": "iemit", "coll": "icoll"}
CORE = "xapp.xmacro.xcore"
SWEEP_HALF_V = 0.04
SWEEP_STEP_V = 0.001
FIT_HALF_V = 0.025
FIT_DEGREE = 7
TAU_HALF_V = 0.01
NGSPICE_MINUTES = 20

# The transistor two-tone runs as the iip3 bench does: at its fixed step and
# again at half of it to the end of the first window, and post.extrapolated
# takes the figure to zero step (near the 2w resonance 28.4 ps alone read
# IIP3 0.5 dB high). The header's reltol of 1e-4 leaves a periodic Newton
# error on the IM3 bins, and trtol is so high that the truncation-error
# control never cuts a step below the fixed one.
TWO_TONE_STEP = 35.5e-12
TWO_TONE_OPTIONS = "method=trap klu reltol=1e-6 trtol=1e5 rshunt=1e13"


def log(text):
    print(text, file=sys.stderr, flush=True)


# Netlist

def q1_units(netlist):
    """Names of the gain-stage units in lna_core, as the netlist spells them."""
    units = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lna_core"
            continue
        if head == ".ends":
            inside = False
            continue
        if (inside and head.startswith("x") and len(words) > 5
                and [w.lower() for w in words[1:4]] == ["coll", "base", "emit"]
                and "npn13g2" in [w.lower() for w in words[4:6]]):
            units.append(head)
    if not units:
        raise MeasureError("no npn13G2 unit on coll, base, emit in lna_core")
    return units


def without_units(netlist, units):
    """The netlist with the gain-stage units left out of lna_core."""
    kept = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lna_core"
        elif head == ".ends":
            inside = False
        if inside and head in units:
            kept.append("* left out by the model bench: " + line)
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


# Simulation

def run_ngspice(folder, name, text, minutes=NGSPICE_MINUTES):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log(f"model bench: running {deck.name}")
    with open(folder / f"{name}.log", "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{deck.name} timed out") from error
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{deck.name} exited with {result.returncode}")
    for marker in ("Error", "error:", "simulation(s) aborted",
                   "Simulation interrupted", "doAnalyses"):
        if marker in text:
            raise MeasureError(f"{deck.name}: '{marker}' in its log")
    return text


def scalars(text, prefix="MODEL"):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == prefix:
            try:
                values[words[1]] = float(words[2])
            except ValueError as error:
                raise MeasureError(f"unparsed line: {line}") from error
    return values


def spice_number(text):
    """A SPICE value such as 8p, 10e-12 or 1.5meg, as a float."""
    scales = [("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12),
              ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9),
              ("t", 1e12)]
    word = str(text).strip().lower()
    for suffix, scale in scales:
        if word.endswith(suffix):
            try:
                return float(word[:-len(suffix)]) * scale
            except ValueError:
                break
    try:
        return float(word)
    except ValueError as error:
        raise MeasureError(f"not a SPICE number: {text!r}") from error


def setting(environ, name, default, low, high, what):
    """A --at setting that signoff passes as SIGNOFF_NAME, else default; a
    value that is set must read as a SPICE number from low to high."""
    key = f"SIGNOFF_{name.upper()}"
    text = environ.get(key)
    if text is None:
        return default
    value = spice_number(text)
    if not low <= value <= high:
        raise MeasureError(f"{key}={text!r} is not {what}")
    return value


def port_capacitance(environ=os.environ):
    """The port capacitance that signoff passes, else the decks' 10 pF.

    Rows without a cport setting give the decks their own default, so an
    unset SIGNOFF_CPORT means 10 pF here too.
    """
    return setting(environ, "cport", 10e-12, 1e-12, 100e-12,
                   "a port capacitance")


def two_tone_step(environ=os.environ):
    """The two-tone's fixed step: --at tstep=... if given, else
    TWO_TONE_STEP."""
    return setting(environ, "tstep", TWO_TONE_STEP, 1e-12, 40e-12,
                   "a step of 1 to 40 ps")


def preamble(title, header, netlist, testbed=True, extra=""):
    lines = [f"zamterm model bench, {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/benches/lib/parts.sp",
             f".include {ROOT}/circuits/application.sp",
             f".include {ROOT}/circuits/zamterm.sp"]
    if testbed:
        lines.append(f".include {ROOT}/benches/lib/testbed.sp")
    lines += [f".param cport={port_capacitance():.6g}", "Vdd vcc 0 {vdd}",
              "Vmode mode_drive 0 {vdd}", "Vpd pd_drive 0 0"]
    if extra:
        lines.append(extra.rstrip("\n"))
    return "\n".join(lines) + "\n"


# Operating point of the whole circuit

def operating_point(folder, header, netlist, units):
    probes = []
    for unit in units:
        device = f"@q.{CORE}.{unit}.qnpn13g2"
        for name in ("ic", "ib", "vbe", "gm", "gpi", "gx", "cbe", "cbc",
                     "cbcx", "cbep"):
            probes.append((f"{unit}_{name}", f"{device}[{name}]"))
        probes.append((f"{unit}_rise", f"v({CORE}.{unit}.t)"))
    model = f"@{CORE}.{units[0]}:npn13g2_nx_vbic"
    for name in ("re", "rbx", "xre", "xrb", "tnom", "cbeo", "cbco"):
        probes.append((f"model_{name}", f"{model}[{name}]"))
    for node in ("base", "emit", "coll"):
        probes.append((f"v_{node}", f"v({node})"))
    for node in ("rep_b", "rep_c"):
        probes.append((f"v_{node}", f"v(xapp.xmacro.{node})"))

    body = ["Vs src 0 dc 0", ".options method=gear", ".control", "op"]
    for key, expression in probes:
        body.append(f"let tmp = {expression}")
        body.append(f'echo "MODEL {key} $&tmp"')
    body += [".endc", ".end"]
    text = run_ngspice(folder, "model_op",
                       preamble("operating point", header, netlist)
                       + "\n".join(body) + "\n")
    values = scalars(text)
    missing = [key for key, _ in probes if key not in values]
    if missing:
        raise MeasureError("operating point lacks " + ", ".join(missing[:5]))
    return values


# Taylor coefficients of the collector current

def dc_sweep(folder, header, netlist, units, op, kelvin):
    unit = units[0]
    device = f"@q.xcore.{unit}.qnpn13g2"
    v_base = op["v_base"]
    deck = preamble("collector current against vbe", header, netlist,
                    testbed=False)
    deck += "\n".join([
        f"Vcc_core vcc_core 0 {op['v_coll']}",
        f"Vcoll coll 0 {op['v_coll']}",
        f"Vbase base 0 {v_base}",
        f"Vemit emit 0 {op['v_emit']}",
        f"Vrep_b rep_b 0 {op['v_rep_b']}",
        f"Vrep_c rep_c 0 {op['v_rep_c']}",
        "Rout out 0 1e9",
        "Xcore vcc_core 0 base emit coll out rep_b rep_c lna_core selft=0",
        ".options method=gear",
        ".control",
        f"option temp={kelvin - 273.15:.4f}",
        f"save i(vcoll) {device}[vbe] {device}[gm] {device}[cbe]",
        f"dc vbase {v_base - SWEEP_HALF_V:.6f} {v_base + SWEEP_HALF_V:.6f} "
        f"{SWEEP_STEP_V}",
        f"wrdata model_dc.txt i(vcoll) {device}[vbe] {device}[gm] "
        f"{device}[cbe]",
        ".endc", ".end"]) + "\n"
    run_ngspice(folder, "model_dc", deck)
    _, (i_coll, vbe, gm, cbe) = measure.read_wrdata(folder / "model_dc.txt", 4)
    return -i_coll, vbe, gm, cbe


def taylor(vbe, current, vbe0, half=FIT_HALF_V, degree=FIT_DEGREE):
    """g1, g2, g3 of current(vbe) at vbe0 from a polynomial fit."""
    keep = np.abs(vbe - vbe0) <= half
    if keep.sum() < degree + 4:
        raise MeasureError("too few sweep points near the operating point")
    x = (vbe[keep] - vbe0) / half
    coefficients = np.polynomial.polynomial.polyfit(x, current[keep], degree)
    return (coefficients[1] / half, coefficients[2] / half ** 2,
            coefficients[3] / half ** 3)


# Terminations seen by the stage

def network(folder, header, netlist_path, extra="", name="model_net"):
    """Node voltages with the gain units out: driven by the generator, then
    by 1 A into base, emit and coll in turn."""
    deck = preamble("terminations", header, netlist_path, extra=extra)
    deck += "\n".join([
        "Vs src 0 dc 0 ac 0",
        "Ibase 0 base dc 0 ac 0",
        "Iemit 0 emit dc 0 ac 0",
        "Icoll 0 coll dc 0 ac 0",
        ".options method=gear",
        ".control",
        "set appendwrite",
    ])
    deck += "\n"
    lines = []
    for drive in DRIVES:
        for other in ("vs", "ibase", "iemit", "icoll"):
            value = 1 if other == DRIVES[drive] else 0
            lines.append(f"alter @{other}[acmag] = {value}")
        lines.append(f"shell rm -f {name}_{drive}.txt")
        for freq in SPACINGS_RUN:
            lines.append(f"ac lin 1 {freq:.6f} {freq:.6f}")
            lines.append(f"wrdata {name}_{drive}.txt v(base) v(emit) "
                         "v(coll)")
        for grid in band_grids():
            lines.append(f"ac lin {len(grid)} {grid[0]:.6g} {grid[-1]:.6g}")
            lines.append(f"wrdata {name}_{drive}.txt v(base) v(emit) "
                         "v(coll)")
    lines += ["unset appendwrite", ".endc", ".end"]
    run_ngspice(folder, name, deck + "\n".join(lines) + "\n")

    data = {}
    freq = None
    for drive in DRIVES:
        found, columns = measure.read_wrdata(folder / f"{name}_{drive}.txt",
                                             3, complex_values=True)
        if freq is not None and not np.array_equal(found, freq):
            raise MeasureError(f"{name}_{drive}.txt: other frequencies")
        freq = found
        data[drive] = np.array(columns)
    return MeasuredNetwork(freq, data)


class MeasuredNetwork:
    """The circuit outside the gain units, as a three-port at base, emit and
    coll, with the generator's open-circuit voltages."""

    def __init__(self, freq, data):
        order = np.argsort(freq, kind="stable")
        freq = np.asarray(freq)[order]
        keep = np.concatenate([[True], np.diff(freq) > 1e-9 * freq[1:]])
        self.freq = freq[keep]
        # z[f, node, drive] and open[f, node]
        self.z = np.stack([np.asarray(data[drive])[:, order][:, keep].T
                           for drive in ("base", "emit", "coll")], axis=2)
        self.open = np.asarray(data["source"])[:, order][:, keep].T
        expected = sum(len(b) for b in band_grids()) + len(SPACINGS_RUN)
        if len(self.freq) != expected:
            raise MeasureError("the network runs lack frequencies")

    def _interpolate(self, values, freq):
        nearest = int(np.argmin(np.abs(self.freq - freq)))
        if abs(self.freq[nearest] - freq) <= 1e-9 * freq:
            return values[nearest]
        if not any(start < freq < stop for start, stop in BANDS):
            raise MeasureError(f"{freq:.6g} Hz is neither run nor inside a "
                               "fine grid")
        high = int(np.searchsorted(self.freq, freq))
        low = high - 1
        share = (freq - self.freq[low]) / (self.freq[high] - self.freq[low])
        return values[low] * (1 - share) + values[high] * share

    def at(self, freq):
        """(omega, admittance matrix, generator Norton currents) at freq."""
        y3 = np.linalg.inv(self._interpolate(self.z, freq))
        return 2 * np.pi * freq, y3, y3 @ self._interpolate(self.open, freq)

    def table1(self, freq):
        """Table I's Z1, Z2, base-emitter shunt and transfer at freq."""
        omega = 2 * np.pi * freq
        z3 = self._interpolate(self.z, freq)
        y = np.linalg.inv(z3[:2, :2])
        short = y @ self._interpolate(self.open, freq)[:2]
        z1 = 1 / (y[0, 0] + y[0, 1])
        return {
            "freq": freq,
            "z1": z1,
            "z2": 1 / (y[1, 1] + y[1, 0]),
            "c_shunt": float((-y[0, 1] / (1j * omega)).real),
            "transfer": short[0] * z1,
        }

    def record(self):
        return {"freq": self.freq, "z": self.z, "open": self.open}

    @classmethod
    def from_record(cls, record):
        network = cls.__new__(cls)
        network.freq = np.asarray(record["freq"], dtype=float)
        network.z = complex_array(record["z"])
        network.open = complex_array(record["open"])
        return network


def complex_array(value):
    value = np.asarray(value, dtype=float)
    return value[..., 0] + 1j * value[..., 1]


def band_grids():
    return [np.linspace(start, stop, int(round((stop - start) / BAND_STEP)) + 1)
            for start, stop in BANDS]


def plain(value):
    """Complex numbers and arrays as lists, for JSON."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if np.iscomplexobj(value):
        return [float(np.real(value)), float(np.imag(value))]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


# Transistor figures

def noise_run(folder, header, netlist):
    deck = preamble("noise", header, netlist) + "\n".join([
        "Vs src 0 dc 0 ac 2",
        ".options method=gear",
        ".control",
        "op",
        "noise v(out) vs lin 1 880e6 880e6",
        "setplot noise1",
        "wrdata model_noise.txt inoise_spectrum onoise_spectrum",
        ".endc", ".end"]) + "\n"
    run_ngspice(folder, "model_noise", deck)
    freq, (input_noise, _) = measure.read_wrdata(folder / "model_noise.txt", 2)
    return measure.noise_figure_db(post.at_frequency(freq, input_noise,
                                                     post.F_RF))


def two_tone_run(folder, header, netlist):
    f1, f2 = post.NEAR
    gains = " ".join(f"{f:.6g}" for f in post.products(f1, f2))
    step = two_tone_step()
    deck = preamble("two tones at 900 kHz", header, netlist) + "\n".join([
        f".options {TWO_TONE_OPTIONS}",
        ".param ptone=-35",
        ".param vtone={sqrt(8*50*1e-3*10**(ptone/10))}",
        f"Vt1 src n1 dc 0 ac 2 sin(0 {{vtone}} {f1:.6g})",
        f"Vt2 n1 0 dc 0 sin(0 {{vtone}} {f2:.6g})",
        ".control",
        "set appendwrite",
        "shell rm -f model_gain.txt",
        f"foreach freq {gains}",
        "  ac lin 1 $freq $freq",
        "  wrdata model_gain.txt v(out)",
        "end",
        "unset appendwrite",
        f"tran {step:.4g} 2.53e-6 0 {step:.4g}",
        "wrdata model_900k.txt v(out)",
        f"tran {step / 2:.4g} 1.42e-6 0 {step / 2:.4g}",
        "wrdata model_900k_fine.txt v(out)",
        ".endc", ".end"]) + "\n"
    run_ngspice(folder, "model_twotone", deck)
    (gain_table,) = post.gain_table(folder / "model_gain.txt")
    return post.extrapolated(folder, "model_900k.txt", "model_900k_fine.txt",
                             gain_table, post.NEAR)


# Parameters

def ambient_kelvin():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_TEMP is not a temperature") from error


def units_kelvin(op, units):
    """The gain units' own temperature: ambient plus their self-heating."""
    return ambient_kelvin() + float(np.mean([op[f"{unit}_rise"]
                                              for unit in units]))


def stage_parameters(op, units, sweep):
    count = len(units)
    sums = {name: sum(op[f"{unit}_{name}"] for unit in units)
            for name in ("ic", "ib", "gm", "gpi", "cbe", "cbc", "cbcx",
                         "cbep")}
    kelvin = units_kelvin(op, units)
    rise = kelvin - ambient_kelvin()
    tnom = op["model_tnom"] + 273.15

    # series resistances of one unit at its own temperature
    r_emit_unit = op["model_re"] * (kelvin / tnom) ** op["model_xre"]
    r_base_units = [op["model_rbx"] * (kelvin / tnom) ** op["model_xrb"]
                    + 1 / op[f"{unit}_gx"] for unit in units]

    # the drops across them must close the base-emitter loop of each unit
    worst = 0.0
    for unit, r_base in zip(units, r_base_units):
        outside = op["v_base"] - op["v_emit"] - op[f"{unit}_vbe"]
        ic, ib = op[f"{unit}_ic"], op[f"{unit}_ib"]
        drops = ib * r_base + (ic + ib) * r_emit_unit
        worst = max(worst, abs(drops - outside) / outside)
    if worst > 0.05:
        raise MeasureError(f"rB and rE miss the base-emitter drop by "
                           f"{100 * worst:.1f}%")

    current, vbe, gm_unit, cbe_unit = sweep
    if np.any(np.diff(vbe) <= 0):
        raise MeasureError("intrinsic vbe does not rise along the sweep")
    vbe0 = float(np.interp(sums["ic"], current, vbe))
    g1, g2, g3 = taylor(vbe, current, vbe0)
    if abs(g1 / sums["gm"] - 1) > 0.05:
        raise MeasureError(f"g1 from the sweep ({g1:.4g}) and the operating "
                           f"point ({sums['gm']:.4g}) differ")

    near = np.abs(vbe - vbe0) <= TAU_HALF_V
    tau_f, c_unit = np.polynomial.polynomial.polyfit(gm_unit[near],
                                                     cbe_unit[near], 1)[::-1]
    c_junction = sums["cbe"] - tau_f * sums["gm"] + count * op["model_cbeo"]
    c_mu = sums["cbc"] + sums["cbcx"] + sums["cbep"] + count * op["model_cbco"]

    return {
        "g1": g1, "g2": g2, "g3": g3,
        "r_base": 1 / sum(1 / r for r in r_base_units),
        "r_emitter": r_emit_unit / count,
        "beta": sums["gm"] / sums["gpi"],
        "tau_f": float(tau_f),
        "c_junction": float(c_junction), "c_mu": float(c_mu),
        "ic": sums["ic"], "ib": sums["ib"], "kelvin": kelvin,
        "rise": rise, "units": count, "loop_error": worst,
    }


def signoff_inputs():
    """Run folder, header and netlist that signoff gives a command bench."""
    folder = post.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist_path or not Path(netlist_path).is_file():
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return folder, header, netlist_path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true",
                        help="leave out the transistor noise and two-tone runs")
    args = parser.parse_args(argv)
    folder, header, netlist_path = signoff_inputs()
    netlist = Path(netlist_path).read_text()
    units = q1_units(netlist)
    log(f"model bench: {len(units)} gain-stage units in lna_core, "
        f"{1e12 * port_capacitance():g} pF port")

    # device parameters at the circuit's own bias
    op = operating_point(folder, header, netlist_path, units)
    sweep = dc_sweep(folder, header, netlist_path, units, op,
                     units_kelvin(op, units))
    device = stage_parameters(op, units, sweep)

    # terminations with the gain units left out
    network_netlist = folder / "network.spice"
    network_netlist.write_text(without_units(netlist, units))
    outside = network(folder, header, network_netlist)
    tone, spacing, second = (outside.table1(F_TONE), outside.table1(F_SPACING),
                             outside.table1(F_SECOND))

    # the stage in the measured three-port, with Cmu
    stage = volterra.Stage(
        g1=device["g1"], g2=device["g2"], g3=device["g3"],
        r_base=device["r_base"], r_emitter=device["r_emitter"],
        beta=device["beta"], tau_f=device["tau_f"],
        c_je=device["c_junction"], c_mu=device["c_mu"])

    # Table I as published: Cx in C_JE, no Cmu, every term at the centre
    table_stage = replace(stage, c_je=stage.c_je + tone["c_shunt"], c_mu=0.0)
    table = volterra.stage_iip3(table_stage, volterra.Terminations(
        f_tone=F_TONE, f_spacing=F_SPACING,
        z1_tone=tone["z1"] + table_stage.r_base,
        z2_tone=tone["z2"] + table_stage.r_emitter,
        z1_spacing=spacing["z1"] + table_stage.r_base,
        z2_spacing=spacing["z2"] + table_stage.r_emitter,
        z1_second=second["z1"] + table_stage.r_base,
        z2_second=second["z2"] + table_stage.r_emitter,
        transfer=tone["transfer"]))

    # the three-port model at the bench's own tones
    result = volterra.two_tone_iip3(stage, outside.at, *post.NEAR)
    nf_model, shares = volterra.noise_figure_db(
        stage, *outside.at(post.F_RF), collector_current=device["ic"],
        kelvin=ambient_kelvin())

    # transistors
    if args.model_only:
        nf_sim = sim_iip3 = two_tone = None
    else:
        nf_sim = noise_run(folder, header, netlist_path)
        two_tone = two_tone_run(folder, header, netlist_path)
        sim_iip3 = two_tone["iip3_dbm"]

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "cport": port_capacitance(),
        "f_tone": F_TONE,
        "f_spacing": F_SPACING,
        "stage": asdict(stage),
        "device": device,
        "network": outside.record(),
        "table1_terms": [tone, spacing, second],
        "model": result,
        "table1": table,
        "noise_shares": shares,
        "nf_model_db": nf_model,
        "nf_sim_db": nf_sim,
        "sim_iip3_dbm": sim_iip3,
    }
    (folder / "model.json").write_text(json.dumps(plain(record), indent=1))

    report = post.report
    report("ic_ma", 1e3 * device["ic"])
    report("g1", stage.g1)
    report("g2", stage.g2)
    report("g3", stage.g3)
    report("rb_ohm", stage.r_base)
    report("re_ohm", stage.r_emitter)
    report("beta", stage.beta)
    report("tauf_ps", 1e12 * stage.tau_f)
    report("cje_pf", 1e12 * stage.c_je)
    report("cmu_ff", 1e15 * stage.c_mu)
    report("cx_pf", 1e12 * tone["c_shunt"])
    report("z1_spacing_ohm", abs(spacing["z1"]))
    report("z1_second_ohm", abs(second["z1"]))
    report("epsilon_ratio", abs(result["epsilon_lower"]) / stage.g3)
    report("nf_db", nf_model)
    report("table1_iip3_dbm", table["iip3_dbm"])
    report("iip3_dbm", result["iip3_dbm"])
    if args.model_only:
        return
    report("sim_nf_db", nf_sim)
    report("window_change_db", two_tone["window_change_db"])
    report("step_ps", 1e12 * two_tone["step_s"])
    report("step_error_db", two_tone["step_error_db"])
    post.floors(two_tone, "900k")
    report("sim_iip3_dbm", sim_iip3)
    report("error_db", abs(result["iip3_dbm"] - sim_iip3))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, volterra.ModelError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
