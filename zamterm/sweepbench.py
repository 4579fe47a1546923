"""Level sweep bench: two ngspice runs a level, run side by side."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from zamterm import modelbench, post
from zamterm.measure import MeasureError

GAIN_FREQS = post.products(*post.NEAR)
# The iip3 bench's step; each level is moved to zero step from it and half
# of it.
STEP = 28.4e-12

# The runs at the step cover the settling time and both beat windows, which
# end at 2.522 us; the runs at half the step end after the first window, at
# 1.411 us.
FULL_STOP = 2.53e-6
FIRST_STOP = 1.42e-6
RELTOL = 1e-7

# ngspice's truncation-error control scales with trtol times reltol. Free
# steps read IIP3 about 14 dB low in this circuit, so trtol is so high that
# the control never cuts a step below tmax: a product of 7e-4 held 14.2 ps
# but cut one step at 28.4 ps. The iip3 bench uses 0.1 too.
TRTOL = 0.1 / RELTOL

# Newton's absolute voltage tolerance. The default vntol of 1 uV lies above
# the IM3 at out of the lowest level, and under it the -45 dBm level read
# IIP3 0.11 dB low at 7.1 ps and 0.16 dB low at 3.55 ps, against 1e-10.
# vntol=1e-11 with abstol=1e-15 moved it by 0.015 dB more at 7.1 ps, but at
# 28.4 ps it cut steps of the -45 dBm run, which post refuses.
VNTOL = 1e-10


def level_step(environ=os.environ):
    """Fixed step of every level: --at tstep=... if given, else STEP."""
    return modelbench.setting(environ, "tstep", STEP, 1e-12, 30e-12,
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


def level_deck(header, netlist, level, step, suffix="", stop=FULL_STOP):
    """Two tones at 900 kHz spacing: 0.3 us to settle, then two beats, or
    up to stop."""
    f1, f2 = post.NEAR
    lines = [
        # KLU shortens the long transient; the deck runs no .noise.
        # The header's reltol of 1e-4 and the default vntol leave Newton
        # errors near the IM3 of the lowest level, so they are tightened
        # here.
        f".options method=trap klu reltol={RELTOL:g} trtol={TRTOL:g} "
        f"vntol={VNTOL:g}",
        f".param vtone={{sqrt(8*50*1e-3*10**({level}/10))}}",
        f"Vt1 src n1 dc 0 sin(0 {{vtone}} {f1:.6g})",
        f"Vt2 n1 0 dc 0 sin(0 {{vtone}} {f2:.6g})",
        # Keep the output alone: every vector of ten runs side by side at a
        # quarter of the step fills the machine's memory.
        ".save v(out)",
        ".control",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata sweep_{level}dbm{suffix}.txt v(out)",
        ".endc", ".end"]
    return (modelbench.preamble(f"two tones of {level} dBm", header, netlist)
            + "\n".join(lines) + "\n")


def main():
    folder, header, netlist = modelbench.signoff_inputs()
    step = level_step()
    print(f"sweep bench: levels at {step * 1e12:.4g} ps, and again at "
          f"{step * 0.5e12:.4g} ps to {FIRST_STOP * 1e6:.3g} us",
          file=sys.stderr)

    # Each level runs at the step over the settling time and both windows,
    # and at half the step to the end of the first window, from which post
    # moves its figures to zero step. The half-step runs are the longest, so
    # they start first; the gain and every run go at once, one thread each.
    decks = [(f"sweep_{-level}_fine",
              level_deck(header, netlist, level, step / 2, "_fine",
                         FIRST_STOP))
             for level in post.SWEEP_DBM]
    decks += [("sweep_gain", gain_deck(header, netlist))]
    decks += [(f"sweep_{-level}", level_deck(header, netlist, level, step))
              for level in post.SWEEP_DBM]
    # A run's time grows as the step shrinks; make stepcheck runs a quarter
    # of the step.
    minutes = modelbench.NGSPICE_MINUTES * max(1.0, STEP / step)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(modelbench.run_ngspice, folder, name, text,
                            minutes)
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
