"""Parallel MOS fingers of an extracted netlist, merged into one device,
and the devices whose every terminal sits on one net left out."""

import argparse
import sys
from pathlib import Path

from zamterm.measure import MeasureError
from zamterm.modelbench import spice_number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")


def parse_device(line):
    """Name, four terminals, model and parameters of a MOS instance line."""
    words = line.split()
    if len(words) < 6:
        raise MeasureError(f"a MOS line with too few fields: {line!r}")
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise MeasureError(f"not a parameter: {word!r} in {line!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MeasureError(f"a MOS line without {key}: {line!r}")
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with every set of MOS fingers that share gate, bulk, the
    pair of source and drain nets, model, length and the other parameters
    written as one device, its widths, areas and perimeters summed and its
    finger counts added. Source and drain are symmetric in the kit's
    models, so a finger's orientation does not split a set, and its
    junctions are counted on the nets that they sit on."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError("no .subckt in the netlist")
    groups = {}
    order = []
    out = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+"):
            raise MeasureError(f"continuation lines are not read: {line!r}")
        words = stripped.split()
        if len(words) < 6 or words[5] not in MOS_MODELS:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parse_device(stripped)
        others = tuple(sorted((key, value.lower()) for key, value in params.items()
                              if key not in SUMMED and key != "ng"))
        key = (model, gate, bulk, tuple(sorted((drain, source))), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk),
                           "ng": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["ng"] += int(round(spice_number(params.get("ng", "1"))))
        # A finger turned the other way has its source on the group's drain.
        swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
        turned = drain != group["nets"][0]
        for item in SUMMED:
            target = swap.get(item, item) if turned else item
            group[target] += spice_number(params.get(item, "0"))

    written = []
    for entry in out:
        if isinstance(entry, str):
            written.append(entry)
            continue
        group = groups[entry]
        model, _, _, _, others = entry
        drain, gate, source, bulk = group["nets"]
        fields = [group["name"], drain, gate, source, bulk, model,
                  f"w={group['w'] * 1e6:.6g}u", f"ng={group['ng']}"]
        fields += [f"{item}={group[item] * (1e12 if item in ('as', 'ad') else 1e6):.6g}"
                   + ("p" if item in ("as", "ad") else "u")
                   for item in SUMMED[1:]]
        fields += [f"{key}={value}" for key, value in others]
        written.append(" ".join(fields))
    return "\n".join(written) + "\n", len(order)


def terminals(words):
    """The nets of an instance line: the words between its name and its
    model, which is the last word before the first parameter."""
    first = next((index for index, word in enumerate(words) if "=" in word),
                 len(words))
    return words[1:first - 1]


def inert(text):
    """The netlist without the devices whose every terminal sits on one net,
    and their count. Such a device (a dummy with its drain, gate, source and
    bulk on one rail, or a dummy resistor strip with both heads and its body
    on gnd) has no voltage across any pair of its terminals, so it carries
    no current and loads no net, yet ngspice evaluates its model at every
    time step."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError("no .subckt in the netlist")
    kept = []
    dropped = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "XxMm":
            nets = terminals(words)
            if len(nets) < 2:
                raise MeasureError(f"an instance with fewer than two nets: {line!r}")
            if len(set(nets)) == 1:
                dropped += 1
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def series(text, gate, net, ohm):
    """The netlist with a resistor of ohm between net and the source or
    drain of every MOS device gated by gate that sits on net. The
    capacitance-only extraction leaves out a wide strap's resistance, and
    this carries its estimate at the device that it feeds."""
    if not ohm > 0:
        raise MeasureError(f"a strap of {ohm} ohm")
    inner = f"{net}_{gate}"
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[5] not in MOS_MODELS or words[2] != gate:
            continue
        for terminal in (1, 3):
            if words[terminal] == net:
                words[terminal] = inner
                moved += 1
        lines[index] = " ".join(words)
    if not moved:
        raise MeasureError(f"no device gated by {gate} sits on {net}")
    ends = max(index for index, line in enumerate(lines)
               if line.lower().startswith(".ends"))
    lines.insert(ends, f"Rstrap_{gate} {inner} {net} {ohm:.6g}")
    return "\n".join(lines) + "\n"


def strap(text):
    """GATE:NET:OHM of --series, as (gate, net, ohm)."""
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"not GATE:NET:OHM: {text!r}")
    try:
        return parts[0], parts[1], spice_number(parts[2])
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--series", type=strap, action="append", default=[],
                        metavar="GATE:NET:OHM",
                        help="a strap's estimated resistance between NET and "
                             "the devices gated by GATE")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        merged, devices = merge(text)
        merged, dropped = inert(merged)
        for gate, net, ohm in args.series:
            merged = series(merged, gate, net, ohm)
    except (OSError, MeasureError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in text.splitlines()
                 if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    header = (f"* {args.netlist.name} with its {before} MOS fingers merged into "
              f"{devices} devices, {dropped} devices with every terminal on one "
              f"net left out")
    for gate, net, ohm in args.series:
        header += f", {ohm:g} ohm of strap from {net} to the devices gated by {gate}"
    header += " by python3 -m zamterm.fingers\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header + merged)
    print(f"{args.output}: {before} MOS fingers merged into {devices} devices, "
          f"{dropped} devices on one net left out"
          + "".join(f", {ohm:g} ohm from {net} to {gate}'s devices"
                    for gate, net, ohm in args.series))
    return 0


if __name__ == "__main__":
    sys.exit(main())
