"""Level sweep bench: one ngspice run a level, run side by side."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from zamterm import modelbench, post
from zamterm.measure import MeasureError

GAIN_FREQS = post.products(*post.NEAR)
STEP = 14.2e-12
RELTOL = 1e-7

# ngspice's truncation-error control scales with trtol times reltol, so trtol
# is raised by the factor that reltol comes down from the header's 1e-4.
# Otherwise the control cuts the step below tmax, and free steps read IIP3
# about 14 dB low in this circuit.
TRTOL = 7 * 1e-4 / RELTOL


def level_step(environ=os.environ):
    """Fixed step of every level: --at step=... if given, else STEP."""
    return modelbench.setting(environ, "step", STEP, 1e-12, 30e-12,
                              "a step of 1 to 30 ps")


def gain_deck(header, netlist):
    lines = [".options method=gear", "Vs src 0 dc 0 ac 2", ".control",
             "set appendwrite", "shell rm -f sweep_gain.txt"]
    for freq in GAIN_FREQS:
        lines += [f"ac lin 1 {freq:.6g} {freq:.6g}",
                  "wrdata sweep_gain.txt v(out)"]
    lines += ["unset appendwrite", ".endc", ".end"]
    return (modelbench.preamble("small-signal gain", header, netlist)
            + "\n".join(lines) + "\n")


def level_deck(header, netlist, level, step, suffix=""):
    """Two tones at 900 kHz spacing: 0.3 us to settle, then two beats."""
    f1, f2 = post.NEAR
    lines = [
        # KLU shortens the long transient; the deck runs no .noise.
        # The header's reltol of 1e-4 leaves Newton errors near the IM3 of
        # the lowest level, so it is tightened here.
        f".options method=trap klu reltol={RELTOL:g} trtol={TRTOL:g}",
        f".param vtone={{sqrt(8*50*1e-3*10**({level}/10))}}",
        f"Vt1 src n1 dc 0 sin(0 {{vtone}} {f1:.6g})",
        f"Vt2 n1 0 dc 0 sin(0 {{vtone}} {f2:.6g})",
        ".control",
        f"tran {step:.4g} 2.53e-6 0 {step:.4g}",
        f"wrdata sweep_{level}dbm{suffix}.txt v(out)",
        ".endc", ".end"]
    return (modelbench.preamble(f"two tones of {level} dBm", header, netlist)
            + "\n".join(lines) + "\n")


def main():
    folder, header, netlist = modelbench.signoff_inputs()
    step = level_step()
    print(f"sweep bench: levels at {step * 1e12:.4g} ps, the lowest again "
          f"at {step * 0.5e12:.4g} ps", file=sys.stderr)

    # run the gain and every level at once, one thread each
    decks = [("sweep_gain", gain_deck(header, netlist))]
    decks += [(f"sweep_{-level}", level_deck(header, netlist, level, step))
              for level in post.SWEEP_DBM]

    # Start the half-step run of the lowest level first, since it is the
    # longest.
    lowest = post.SWEEP_DBM[0]
    decks.insert(0, (f"sweep_{-lowest}_half",
                     level_deck(header, netlist, lowest, step / 2, "_half")))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(modelbench.run_ngspice, folder, name, text)
                for name, text in decks]
        for run in runs:
            run.result()

    post.sweep(folder)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
