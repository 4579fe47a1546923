"""Step check of the two-tone benches."""

import argparse
import re
import sys
from pathlib import Path

MOVE_LIMIT_DB = 0.1

# The signed-off two-tone figures of each bench, in the order of the table.
FIGURES = {
    "iip3": ("iip3_900k_dbm", "iip3_45m_dbm", "spread_db"),
    "resbias": ("advantage_db",),
    "lgiip3": ("lg_iip3_dbm",),
    "sweep": ("iip3_dbm",),
}

# The sweep is the project's own command: signoff keeps what it prints in
# command.log, and its step is sweepbench.STEP, as it has no deck.
LOGS = {"sweep": "command.log"}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StepCheckError(ValueError):
    """Input that the step check cannot read."""


def spice_number(text):
    """A SPICE value such as 14.2p or 1e-11, as a float."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    word = text.strip().lower()
    try:
        if word and word[-1] in scales:
            return float(word[:-1]) * scales[word[-1]]
        return float(word)
    except ValueError as error:
        raise StepCheckError(f"not a SPICE number: {text!r}") from error


def point_settings(name):
    """(corner, {setting: text}) of a run folder's name such as
    typ_cport_8p_tstep_7.1p or fast_cold_tstep_14.2p."""
    words = name.split("_")
    for split in (2, 1):
        corner = "_".join(words[:split])
        rest = words[split:]
        if len(rest) % 2 or not rest:
            continue
        settings = dict(zip(rest[0::2], rest[1::2]))
        if "tstep" in settings:
            return corner, settings
    raise StepCheckError(f"run folder {name!r} names no tstep")


def figures(text):
    """The last value printed under each name as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


def read_runs(root):
    """Every two-tone run under root: dicts with bench, corner, cport, the
    step asked for (tstep) and the step that ran (step_ps), and the
    figures."""
    runs = []
    root = Path(root)
    for bench in FIGURES:
        for folder in sorted(root.glob(f"*/spec/{bench}/*")):
            if not folder.is_dir():
                continue
            corner, settings = point_settings(folder.name)
            log = folder / LOGS.get(bench, "post.log")
            values = figures(log.read_text(errors="replace")) \
                if log.is_file() else {}
            runs.append({"bench": bench, "corner": corner,
                         "cport": settings.get("cport", ""),
                         "tstep": spice_number(settings["tstep"]),
                         "values": values, "folder": str(folder)})
    return runs


def deck_steps(folder):
    """{bench: the default tstep of its deck} from the decks in folder."""
    from zamterm import sweepbench
    steps = {"sweep": sweepbench.STEP}
    for bench in FIGURES:
        if bench in steps:
            continue
        text = (Path(folder) / f"{bench}.sp").read_text()
        found = re.findall(r"(?im)^\.param\s+tstep\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise StepCheckError(f"{bench}.sp sets no single .param tstep")
        steps[bench] = spice_number(found[0])
    return steps


def judge(runs, step, expect=(), limit=MOVE_LIMIT_DB):
    """Rows of the table and the faults.

    step is the decks' step, or {bench: its deck's step}. Each (bench,
    corner, cport) needs runs at that step, half of it and a quarter of it;
    expect lists the ones that must be there, as (bench, corner, cport).
    """
    groups = {}
    for run in runs:
        key = (run["bench"], run["corner"], run["cport"])
        groups.setdefault(key, []).append(run)
    faults = [f"no runs of {label(key)}" for key in expect
              if key not in groups]

    rows = []
    for key in sorted(groups):
        bench = key[0]
        default = step[bench] if isinstance(step, dict) else step
        steps = (default, default / 2, default / 4)
        found = {}
        for wanted in steps:
            near = [run for run in groups[key]
                    if abs(run["tstep"] - wanted) <= 1e-3 * wanted]
            if not near:
                faults.append(
                    f"{label(key)}: no run at {wanted * 1e12:.4g} ps")
                continue
            run = near[0]
            ran = run["values"].get("step_ps")
            if ran is None:
                faults.append(f"{label(key)} at {wanted * 1e12:.4g} ps: no "
                              f"figures (see {run['folder']})")
                continue
            if abs(ran * 1e-12 - wanted) > 1e-3 * wanted:
                faults.append(f"{label(key)}: the {wanted * 1e12:.4g} ps run "
                              f"ran at {ran:.4g} ps")
                continue
            found[wanted] = run["values"]
        for name in FIGURES[bench]:
            values = [found.get(wanted, {}).get(name) for wanted in steps]
            row = {"bench": bench, "corner": key[1], "cport": key[2],
                   "figure": name, "steps": steps, "values": values,
                   "changes": [None, None], "zero": None}
            rows.append(row)
            if any(value is None for value in values):
                if all(wanted in found for wanted in steps):
                    faults.append(f"{label(key)}: {name} is missing")
                continue
            quarter = values[2]
            row["changes"] = [values[0] - quarter, values[1] - quarter]
            row["zero"] = (4 * values[2] - values[1]) / 3
            if not abs(row["changes"][0]) < limit:
                faults.append(
                    f"{label(key)}: {name} moves {-row['changes'][0]:+.3f} dB "
                    f"from {steps[0] * 1e12:.4g} to {steps[2] * 1e12:.4g} ps, "
                    f"not less than {limit:g} dB")
    return rows, faults


def label(key):
    bench, corner, cport = key
    return f"{bench} at {corner}" + (f" with {cport}" if cport else "")


def table(rows):
    """The rows as text: a figure at its deck's step (h), half of it and a
    quarter of it, its changes against the quarter step, and the zero-step
    estimate of the two finer runs."""
    head = (f"{'bench':8} {'corner':10} {'cport':5} {'figure':14} "
            f"{'h (ps)':>6} {'at h':>8} {'at h/2':>8} {'at h/4':>8} "
            f"{'d h':>7} {'d h/2':>7} {'zero':>8}")
    lines = [head, "-" * len(head)]

    def cell(value, width, signed=False):
        if value is None:
            return f"{'-':>{width}}"
        return f"{value:>+{width}.3f}" if signed else f"{value:>{width}.3f}"

    for row in rows:
        lines.append(
            f"{row['bench']:8} {row['corner']:10} {row['cport'] or '-':5} "
            f"{row['figure']:14} {row['steps'][0] * 1e12:>6.4g} "
            + " ".join(cell(v, 8) for v in row["values"]) + " "
            + cell(row["changes"][0], 7, True) + " "
            + cell(row["changes"][1], 7, True) + " "
            + cell(row["zero"], 8))
    lines.append("d: the figure less the same figure at h/4; zero: "
                 "(4 f(h/4) - f(h/2)) / 3")
    return "\n".join(lines)


def expectation(text):
    parts = text.split(":")
    if len(parts) not in (2, 3) or parts[0] not in FIGURES:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not BENCH:CORNER[:CPORT]")
    return (parts[0], parts[1], parts[2] if len(parts) == 3 else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("root", help="folder of the signoff sim runs")
    parser.add_argument("--decks", help="folder of the bench decks, whose "
                        "own tstep is each bench's step")
    parser.add_argument("--step", help="one step for every bench, such as "
                        "14.2p, in place of the decks'")
    parser.add_argument("--expect", action="append", default=[],
                        type=expectation,
                        help="BENCH:CORNER[:CPORT] that must have been run")
    parser.add_argument("--limit", type=float, default=MOVE_LIMIT_DB,
                        help="largest change allowed, in dB")
    parser.add_argument("--record", help="file to write the table to")
    args = parser.parse_args(argv)
    if bool(args.decks) == bool(args.step):
        parser.error("give --decks or --step")
    try:
        runs = read_runs(args.root)
        if args.step:
            step = spice_number(args.step)
            faults = []
        else:
            step = deck_steps(args.decks)
            # The model bench's transistor two-tone repeats the iip3 bench's.
            from zamterm import modelbench
            faults = [] if abs(modelbench.TWO_TONE_STEP - step["iip3"]) <= \
                1e-3 * step["iip3"] else [
                f"modelbench.TWO_TONE_STEP is {modelbench.TWO_TONE_STEP:g} s,"
                f" not the iip3 deck's {step['iip3']:g} s"]
    except (StepCheckError, OSError) as error:
        print(f"step check failed: {error}", file=sys.stderr)
        return 2
    if not runs:
        print(f"step check failed: no two-tone runs under {args.root}",
              file=sys.stderr)
        return 2
    rows, found = judge(runs, step, args.expect, args.limit)
    faults += found
    text = table(rows)
    verdict = ("step check: FAIL\n" + "\n".join(f"  {f}" for f in faults)
               if faults else
               f"step check: PASS, every figure at its deck's step lies "
               f"within {args.limit:g} dB of a quarter of that step")
    print(text)
    print(verdict)
    if args.record:
        Path(args.record).write_text(text + "\n" + verdict + "\n")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
