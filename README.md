# zamterm

zamterm is a cellular-band low-noise amplifier hard macro for 880 MHz in IHP
SG13G2, supplied from 1.2 V (1.08 to 1.32 V, -40 to 125 C). Its gain stage is
an inductively degenerated common-emitter array of 24 npn13G2 units at
6.6 mA, biased from an eight-unit replica in the centre of the array. An
active bias loop holds the base at a low impedance from 100 kHz to about
45 MHz, the range of the difference frequencies between a transmit leak and a
jammer. This cancels the second-order interaction that otherwise adds to the
stage's third-order distortion, and raises IIP3 under cross-modulation (V.
Aparin and L. E. Larson, "Linearization of Monolithic LNAs Using
Low-Frequency Low-Impedance Input Termination", sections 2 to 4). A bypass
from the base to the collector gives a low-gain mode, and a cascoded mirror
distributes an external reference current with power-down.

The published design ran from 2.7 to 3 V. zamterm runs from 1.2 V because
the npn13G2 breaks down near 1.6 V, and the collector's peak must stay below
that at 1.32 V.

```
 duplexer     Lg           base                              coll      Ld
 port ---------UUU----+------+----------------+               +---UUU--- vcc
 (pi model)           |      |                |               |   Rq, Ct
                 Lch  U  [lna_core]        [bypass]           +--- Cout --- out --> mixer
                      U   Q1: 24 units     switch, 35 ohm,    |
 bias ----------------+   replica: 8 units series MIM --------+
   |                      Csh 0.65 pF, base to gnd
   |                      emit ---UUU--- Le --- gnd
   |                        +--- 27.7 pF to gnd, switched on in low gain [bypass]
   Rd, low-gain switch
   |
 [bias_amp]  Cbig on the output; v+ = rep_c (Rx + Cz to gnd), v- = 0.625 vcc
   out --> Rb_rep --> rep_b (replica base)
 [bias_mirror] <-- iref (20 uA PTAT), pd ;  --> Irep into rep_c, ntail
```

The coils (U) are lumped models with Q 15 outside the drawn circuit.

## Results

The tables below come from run F, the clean-clone `.ci/run` of commit
5396843 on 2026-12-24, with an empty HOME, on 8 cores. It ended with
SIGNOFF PASS on all five configurations and passed every test, in 1639 s (27.3 minutes).
In every bench of `signoff/zamterm.toml` the four blocks are simulated from
their extractions, with the pads, the drawn buses' and straps' estimated
resistance and a base pin capacitance of 80 fF; the wiring of the top level,
which is not drawn yet, is in none of them. The figures are in the run's
`build/signoff/zamterm/spec/table.md` and `values.csv`.

The typical column is the nominal typical run with a 10 pF port. The worst
columns cover the five corners, both port capacitances and, for the rows
with samples, the typical mismatch samples. signoff judges a row that has
samples on the typical samples alone, so the project adds an S11 row
without samples that holds every corner. The model column gives the
Volterra model's figure at typical and, after the slash, at its worst
corner, from the model bench (10 pF port).

The iip3 and resbias benches and the model's transistor two-tone run each
tone pair at fixed 35.5 ps steps and again at 17.75 ps to the end of the
first window, and extrapolate the figure to zero step; the level sweep does
the same from 28.4 and 14.2 ps, and lgiip3 runs at 17.75 ps alone. `make
stepcheck` showed that a quarter of the step moves no figure by 0.1 dB or
more (design notes, step error of the two-tone benches, and sign-off run
time with the drawn blocks). Every two-tone figure of run F lies at least
37 dB above the half-bin floor that its bench prints beside it
(lgiip3 at fast_cold), and every high-gain one at least 47 dB; the sweep's
-45 dBm level lies 26.9 dB above its half-bin floor and 21.5 dB above its
step floor.

| Row | Limit | Typical | Worst | Where | Model | Status |
|---|---|---|---|---|---|---|
| Gain at 880 MHz | >= 13 dB | 15.71 dB | 14.88 dB | slow_hot | | met |
| NF at 880 MHz | <= 3.0 dB | 1.51 dB | 2.43 dB | slow_hot | | met |
| S11, 860 to 900 MHz | <= -9 dB | -26.1 dB | -24.4 dB | typ sample 20 | | met |
| IIP3, 900 kHz spacing | >= -4 dBm | +5.02 dBm | +0.16 dBm | fast_cold, 8 pF | +4.96 / +0.72 dBm | met |
| IIP3 spread, 900 kHz against 45 MHz | <= 2 dB | 0.89 dB | 1.06 dB | fast_cold, 8 pF | | met |
| Advantage over 10 kohm bias | >= 4 dB | 9.16 dB | | typ only | | met |
| Power | <= 12.5 mW | 11.03 mW | 11.47 mW | typ sample 20 | | met |
| Collector peak, two tones of -25 dBm | <= 1.6 V | 1.41 V | 1.55 V | fast_cold, 8 pF | | met |
| Loop phase margin | >= 45 deg | 64.3 deg | 62.0 deg | fast_cold, 10 pF | | met |
| Start-up | <= 5 us | 0.60 us | 0.72 us | slow_cold | | met |
| Function, transient gain | >= 13 dB | 15.65 dB | 14.76 dB | slow_hot | | met |
| Model agreement, 900 kHz, 10 pF | <= 2 dB | 0.06 dB | 1.62 dB | slow_hot | | met |
| IIP3 at typical (stretch) | >= +2 dBm | +5.02 dBm | +3.88 dBm | typ, 8 pF | +4.96 dBm | met |
| IIP3 from the level sweep (stretch) | >= -4 dBm | +5.10 dBm | | typ only | | met |

IIP3 at 900 kHz by corner and port (run F), with the spread against 45 MHz:

| Corner | 8 pF | 10 pF | Spread, 8 / 10 pF |
|---|---|---|---|
| typ | +3.88 dBm | +5.02 dBm | 0.80 / 0.89 dB |
| slow_cold | +2.01 dBm | +2.62 dBm | 0.63 / 0.91 dB |
| slow_hot | +5.44 dBm | +5.89 dBm | 0.14 / 0.00 dB |
| fast_cold | +0.16 dBm | +0.91 dBm | 1.06 / 0.99 dB |
| fast_hot | +5.10 dBm | +5.95 dBm | 0.62 / 0.54 dB |

Over the ten typical mismatch samples, IIP3 at 900 kHz spans +4.93 to
+5.11 dBm. The level sweep fits IM3 over -45 to -25 dBm a tone, each level
moved to zero step, and reads +5.10 dBm, with IM3 on the 3:1 line within
2.85 to 3.04 dB/dB between neighbouring levels. The stretch row holds by
9 dB.

The project's aims print how far the macro is from them and gate nothing:
IIP3 at typical reads +3.88 dBm (8 pF) and +5.02 dBm (10 pF) against
+8 dBm, and IIP3 at every corner is above 0 dBm.

Rows that the project adds, and each drawn block's own row from its
configuration in run F:

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| S11 at every corner | <= -9 dB | -26.1 dB | -16.9 dB | fast_cold | met |
| Ic1 over 24/8 times the replica's current | 0.95 to 1.05 | 0.994 | 0.990 | fast_cold | met |
| The same over 20 typical mismatch samples | 0.9 to 1.1 | | 0.968 to 1.043 | typ samples | met |
| IIP3 over 10 typical mismatch samples, 10 pF, 900 kHz pair alone | >= -4 dBm | | +4.93 to +5.11 dBm | typ samples | met |
| Loop gain margin | >= 10 dB | 23.7 dB | 22.5 dB | fast_hot, 10 pF | met |
| Low-gain gain, transient | -8 to -2 dB | -6.50 dB | -7.06 dB | slow_hot | met |
| Low-gain S11 | <= -6 dB | -8.6 dB | -7.1 dB | slow_hot | met |
| Low-gain IIP3, two tones of -20 dBm | >= +10 dBm | +31.2 dBm | +25.3 dBm | slow_hot | met |
| Mode switch time | <= 1 us | 0.05 us | 0.09 us | slow_cold | met |
| Power-down current, reference on | <= 5 uA | 0.02 uA | 3.11 uA | fast_hot | met |
| DC at out, mixer biased at 0.6 V | 0.58 to 0.62 V | 0.600 V | 0.600 V | both modes | met |
| Model IIP3, 900 kHz, 10 pF, every corner | >= -4 dBm | +4.96 dBm | +0.72 dBm | fast_cold | met, model |
| lna_core alone: gain (`lna_core.toml`) | >= 13 dB | 16.26 dB | 14.76 dB | slow_hot | met |
| bias_amp alone: open-loop DC gain, rep_c to rep_b (`bias_amp.toml`) | >= 20 dB | 22.59 dB | 20.25 dB | slow_cold | met |
| bypass alone: series arm at 880 MHz, low gain (`bypass.toml`) | 22 to 53 ohm | 39.4 ohm | 45.9 ohm | slow_hot | met |
| bias_mirror alone: Irep over iref (`bias_mirror.toml`) | 106.7 to 113.3 | 110.3 | 109.7 to 111.6 | slow_hot, fast_hot | met |

Each configuration of a drawn block has its DRC clean and its LVS matched
in run F. The planted faults are caught in run F: leaving out Cz (schematic
and layout), which sets Rx's zero, drops the loop phase margin to
13.2 degrees (fast_cold, 8 pF); dropping the drain of Xn2's right pair of
fingers onto the nsrc1 track (schematic and layout) quarters Irep and drops
the gain to 9.52 dB (slow_hot); Rq drawn at half its length drops the
core's gain to 11.18 dB (slow_hot); and the bypass arm's rppd drawn at twice
its length raises the arm to 62.0 to 79.8 ohm.

Earlier runs, on the circuit before bias_amp, bypass and bias_mirror were
drawn (they were simulated as schematics with estimated wire loads), give
what run F does not repeat:

- E: `signoff sim signoff/zamterm.toml iip3 --corner
  typ,slow_cold,slow_hot,fast_cold,fast_hot --at cport=8p,10p --at
  cbase=20f,140f --samples 0` on 2026-12-23, both ends of the base pin's
  capacitance range. Every row still held. The lowest IIP3 at 900 kHz was
  -0.42 dBm (fast_cold, 8 pF, 20 fF), the largest spread 1.33 dB (typ,
  10 pF, 140 fF), and the lowest typical figure +3.10 dBm (8 pF, 20 fF).
  The datasheet gives the whole table.
- S: the runs of `make stepcheck-sweep` on 2026-12-24, the sweep bench at
  typical at 28.4, 14.2 and 7.1 ps. At a quarter of the step the fit read
  0.023 dB higher, and no level moved by more than 0.062 dB.
- X: the crossings of the corner ranges, run once outside CI on 2026-12-24
  with the pads and the 0.65 pF Csh (run X2 of the design notes, crossings
  of the corner ranges). Every row held: the lowest IIP3 at 900 kHz was
  -0.34 dBm (slow HBT with fast passives, cold, 1.08 V, 8 pF port) and the
  largest spread 1.22 dB.

Every row that is not met, and every part that is not built, is listed with
its reason in `signoff/pending`, which CI prints.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
project's machines. It simulates every bench at the corners and mismatch
samples and holds each figure to its row. Only a run whose last line reads
SIGNOFF PASS is signed off. While rows or parts stay in `signoff/pending`, a
whole run ends in SIGNOFF OPEN.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/zamterm.toml` | models | the macro's rows and the project's rows, every bench, the model, the four blocks from their extractions, the `cz_left_out` and `xn2_pair_on_nsrc1` faults |
| `signoff/lna_core.toml` | analog | DRC, LVS and extraction of the drawn lna_core, its gain in the `core` bench, the `rq_half_length` fault |
| `signoff/bias_amp.toml` | analog | DRC, LVS and extraction of the drawn bias_amp, its open-loop DC gain from rep_c to rep_b in the `bias_amp` bench, at least 20 dB |
| `signoff/bypass.toml` | analog | DRC, LVS and extraction of the drawn bypass, the series arm's resistance at 880 MHz in low gain in the `bypass` bench, 22 to 53 ohm, the `xra_double_length` fault |
| `signoff/bias_mirror.toml` | analog | DRC, LVS and extraction of the drawn bias_mirror, Irep over iref in the `mirror` bench, 110 within 3% |

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| typ | tt | 1.2 V | 27 C |
| slow_cold | ss, res/cap/hbt wcs | 1.08 V | -40 C |
| slow_hot | ss, res/cap/hbt wcs | 1.08 V | 125 C |
| fast_cold | ff, res/cap/hbt bcs | 1.32 V | -40 C |
| fast_hot | ff, res/cap/hbt bcs | 1.32 V | 125 C |

The crossings of these ranges (fast and hot at 1.08 V, the MOS process
against the resistors, capacitors and HBTs at both temperature ends, and
slow HBTs with fast passives in the cold) were run once outside CI, with the
second-harmonic network in. Every row held at every crossing. The lowest
IIP3 at 900 kHz is -0.44 dBm (slow HBTs and MOS with fast passives, 1.08 V,
-40 C, 8 pF port), below every sign-off corner. The design notes give the
table and the commands.

## Getting started

On a fresh machine with the PDK, ngspice, KLayout's Python module in
`$PYTHON_EXE` and `signoff` installed, two commands set everything up and run
it:

```
make typ     # installs the Python packages, draws and extracts every block, runs every bench that a row reads at typical, but the sweep (make sweep)
make test    # installs the Python packages and runs the tests
```

`make typ` runs those benches in one `signoff sim` call on every core. On a
clean clone of eaeb706 with an empty HOME it took 539 s on 8 cores (the
volterra bench, which no row reads now, was still in it).

`make touchstone` writes the macro's S-parameters at every corner in both
modes to `build/touchstone/`, in about a minute.

`make datasheet` runs the curves, loop and startup benches at the five
corners, in about three minutes, and draws the datasheet's four curves into
`doc/` with a CSV file of the same data beside each. `python3 -m
zamterm.datasheet build/signoff/zamterm --run "A: signoff run
signoff/zamterm.toml, DATE"` then writes the characteristics table
`doc/characteristics.rst` from a whole sign-off run.

`make layout` draws every block into `build/layout/` and regenerates its
picture in `doc/` (`make layout-bypass` draws one). `make extract` extracts
every block and writes the netlists that the benches simulate. `make signoff` runs the whole sign-off of every
configuration, and `make pending` prints what is still open. CI runs
`.ci/run`, which installs what it uses, draws and extracts every block, runs
`signoff run` on every configuration in `signoff/` side by side with `make
test`, prints each configuration's log, time and bench run times, then the
tests' output and `signoff/pending`. The clean-clone `.ci/run` of run F took
1639 s (27.3 minutes) on 8 cores, and printed this table for `signoff/zamterm.toml`
(seconds from each run's start to its last file, summed over the bench's
runs; the sweep's one run holds ten ngspice runs side by side):

```
bench       runs  longest s   total s
iip3          20      386.6    5691.2
job            5      140.1     659.6
lgiip3         5      446.1    1655.9
loop          10        3.7      27.5
model          5      463.1    2238.8
noise          5        4.8      20.2
power         25       10.9     229.1
resbias        1      308.7     308.7
sparam        25        7.4     143.3
startup        5       13.0      61.9
stress        10       41.9     390.7
sweep          1      377.9     377.9
```

That is inside the 30 minutes that CI allows, but over the 25 minutes that
the project keeps it under. The machine's speed varies: the run of 1e2d15d
half an hour earlier, which held more work (lgiip3 at 14.2 ps, the volterra
bench and a slower fault), took 1596 s, and the same iip3 runs summed to
4866 s there against 5691 s here. Its runs sum to 11 805 s, with the
sweep's counted once, so a machine with 2 cores would need roughly 100
minutes (design notes, sign-off run time with the drawn blocks).

`make model` runs the model bench at the five corners, the iip3 and
resbias benches at typical and the `second` bench at 28 points, in about 45
minutes on two cores. It writes the model's sweeps of the base termination
at the spacing (0 to 10 kohm) and of the tone spacing (100 kHz to 45 MHz, at
typ and slow_hot), with the transistor points, to `doc/model_*.csv` and
`doc/model_*.png`, and the model against the transistors at every corner to
`doc/model_corners.csv`. The `second` bench moves the base termination at
2w alone with an ideal test element in the bench, so its points give the
model's map over R and X at 2w (`doc/model_second_map.png` and `.csv`) with
the transistors on it, and `doc/model_second.csv` lists every point, the
model's worst disagreement and every failed or refused run. It writes what
it has even when a run fails, then fails. You can run one point of your own
with `signoff sim signoff/zamterm.toml second --corner typ --at cport=10p
--at band=0 --at r2w=500 --at x2w=100`, or the model alone at that point
with the `second_model` bench in about 20 s.

`make -j 2 stepcheck` runs the iip3 bench at typical (both ports) and at
fast_cold (8 pF), resbias at typical, lgiip3 at typical and slow_hot and
the sweep at typical, each at its deck's step, half of it and a quarter of
it (`--at tstep=...`), in about an hour and a half on eight cores. It tables every signed-off two-tone figure
into `build/stepcheck/stepcheck.txt` and fails if a figure at the deck's
step lies 0.1 dB or more from the figure at a quarter of it.

`make sweep` runs the sweep bench at typical on the four extracted blocks (about
4 minutes on eight cores) and writes `doc/sweep.csv` and
`doc/sweep.png` from that run. Every level runs at fixed 28.4 ps steps over
both windows and again at 14.2 ps to the end of the first, under
`reltol=1e-7 vntol=1e-10`, and each level is moved to zero
step before the fit. It refuses the sweep, after writing both records, when
IM3 leaves its 3:1 slope by more than 0.2 dB/dB, over all five levels or
between any two neighbours, when a level's last two windows differ by more
than 0.3 dB, or when an IM3 lies less than 20 dB above its half-bin floor
or the lowest level's IM3 less than 20 dB above the change that halving the
step makes. `--at tstep=14.2p` runs the whole sweep at half the step, and
`make stepcheck-sweep` runs it at 28.4, 14.2 and 7.1 ps for the step check
(design notes, step error of the two-tone benches). The whole sign-off run
also runs the sweep, at typical only, for the stretch row.

## Macro pins

| Pin | Direction | Function |
|---|---|---|
| vcc, gnd | supply | 1.2 V nominal |
| base | in | Q1 base; Lg from the port and the choke Lch end here |
| bias | out | bias loop output to the choke Lch |
| emit | in/out | Q1 emitter, to Le |
| coll | in/out | Q1 collector, to Ld |
| out | out | RF output after the on-chip coupling MIM, to the mixer input |
| iref | in | reference current, 20 uA at 27 C, PTAT, sourced into the pin. The pin sits at 0.48 to 0.74 V in operation, so the reference must hold its current with vcc - 0.74 V across it, 0.34 V at the lowest supply (startup deck at the five corners with v(iref) recorded, 2026-12-25). |
| mode | in | 1 = high gain, 0 = low gain; CMOS level to vcc |
| pd | in | 1 = power-down; CMOS level to vcc |

The mixer input biases itself. `out` carries no DC from the macro in either
mode, because it follows the collector through the coupling MIM, and the
bypass ends on the collector through a series MIM.

## Application circuit

| Coil | Value | Reason |
|---|---|---|
| Lg | 10 nH | matches the base with the on-chip 0.65 pF shunt MIM and the base pad at 880 MHz and, with the port, resonates them just above 1.8 GHz, so the base sees a high inductive impedance at 2w |
| Le | 1.3 nH | sets Re(Zin) near 50 ohm with the shunt MIM at the base; the low-gain emitter MIM is tuned to it |
| Ld | 3 nH | largest in range, so the tuning MIM Ct stays near 10 pF |
| Lch | 100 nH | 553 ohm at 880 MHz against the 50 ohm port |

Every figure assumes that the macro's vcc and the supply end of Ld are one
node at 880 MHz. Ct and Rq return to the macro's vcc, so inductance between
the two, such as a vcc bond wire, lowers the gain below its row.

Each coil is modelled as an ideal inductor in series with 2 pi 880 MHz L / 15
(`circuits/application.sp`), and its value is the whole inductance from the
board to the pad, the bond wire included. The low-gain match depends on Le:
if you change it, size the bypass's emitter MIM to about 36 pF nH / Le,
because it resonates Le.

Each off-chip pin (base, bias, emit, coll) is bonded from a pad with the
PDK's diodevdd_2kv and diodevss_2kv ESD pair and 30 fF of pad metal,
estimated from the PDK's 80 um TopMetal2 pad cell because its bondpad model
is empty. The base pin's capacitance besides its diodes (pad metal and the
top level's base wiring) may lie from 20 to 140 fF, and the benches run at
80 fF (`cbase`, set with `--at cbase=...`). The datasheet gives the basis
and the runs at both ends of the range.

## Blocks

| File | Contents | Drawn area |
|---|---|---|
| `circuits/lna_core.sp` | Q1 (24 npn13G2), replica (8 npn13G2) with emitter ballast, Cx, the second-harmonic shunt MIM Csh, tank Rq and Ct, Cout | 245.8 x 165.0 um, 40 562 um2 |
| `circuits/bias_amp.sp` | NMOS-input amplifier with PMOS mirror load, Cbig (55 pF), Rx + Cz (600 ohm, 25 pF), set-point divider, low-gain switch, Rd, Rb_rep, bias pull-downs | 278.0 x 259.4 um, 72 104 um2 |
| `circuits/bypass.sp` | NMOS series switch and 35 ohm arm from the base to a series MIM on the collector, switched 27.7 pF emitter MIM for the low-gain match | 214.9 x 157.8 um, 33 911 um2 |
| `circuits/bias_mirror.sp` | cascoded NMOS and PMOS mirror for Irep (110 times iref) and the tail bias, power-down | 159.8 x 59.2 um, 9 462 um2 |
| `circuits/zamterm.sp` | the macro's top level, not drawn yet | |

## Layout

`layout/lna_core.py` draws lna_core from the kit's cap_cmim and rppd PCells
and its fixed npn13G2 cell. Q1's 24 units and the replica's eight sit in one
array of four rows of eight, with the replica in the middle two by four and
a ring of dummy units around it. Cx lies under the array, the tank MIMs and
Cout to its right, the replica ballast above it. The base (TopMetal1) and
emitter (Metal5) bands are centred under the array and fed by symmetric
straps. Every port is labelled on metal in the top cell. The device sizes are
constants at the top of the script and must equal `circuits/lna_core.sp`,
which LVS checks.

![lna_core layout](doc/lna_core_layout.png)

The picture is generated by `make layout` from `layout/lna_core.py`.

The three MOS blocks are drawn by `layout/bias_amp.py`, `layout/bypass.py`
and `layout/bias_mirror.py` from the kit's sg13_lv_nmos, sg13_lv_pmos, rppd
and cap_cmim PCells. All four scripts draw through the boxes, via stacks,
labels, PCell calls and picture of `layout/primitives.py`. Each block's
matching is drawn as its circuit needs it:

- bias_amp: the input pair with its source resistors and the mirror load
  each in common centroid with dummies at the ends, because the input offset
  moves rep_c against the set point. The eight set-point units sit in one
  row of nine places between dummies, placed so that a linear gradient
  cancels in the 3:5 ratio that sets the replica's Vce. Cbig (eight units)
  lies next to the low-gain switch, Rd and the `bias` pin, its bottom plate
  on the ground rail, so the choke's far end has a short RF ground.
- bias_mirror: the Irep source's 220 fingers and the diode's four in
  common centroid, the diode's fingers in pairs inside the output's with
  dummies at the ends, and the cascodes above them in the same plan,
  because the 110:1 ratio sets Ic1. The NMOS input mirror (Xn1, Xn2 and Xn3
  at L = 4 um) is one row with Xn1 between Xn2's halves.
- bypass: the series switch and the 1000 um tuning switch with wide straps,
  so that the drawn wiring adds about 0.5 ohm to the 40 ohm arm and 0.1 ohm
  to the tuning branch.

![bias_amp layout](doc/bias_amp_layout.png)
![bypass layout](doc/bypass_layout.png)
![bias_mirror layout](doc/bias_mirror_layout.png)

The pictures are generated by `make layout` from each block's script.

The extraction is capacitance only. The base and emitter buses add about
0.33 and 0.37 ohm from the port labels to the 24 units, estimated from the
drawn geometry (design notes, bus resistance outside the extraction). Every
bench carries both as the bench part `core_buses` of
`benches/lib/parts.sp`, between the pins and the coils, and the replica
ballast is sized for them, so every figure in this README includes them.
`make extract` merges the MOS blocks' parallel fingers, which Magic writes
one a device, and adds the bypass's two strap estimates to its netlist at
the switches that they feed (design notes, wiring resistance of the MOS
blocks). The top level, and so the wiring between the blocks, is not drawn
yet.

## Testbenches

Every bench drives the macro from a 50 ohm source through the duplexer's pi
model (`benches/lib/parts.sp`), loads `out` with the mixer input (1 kohm
returned to 0.6 V, in parallel with 0.4 pF) and feeds `iref` from a PTAT
source with a 5 Mohm shunt. Tone power is the available power of the source.

| Bench | Figures | What it runs |
|---|---|---|
| `sparam` | gain, S11, collector impedance, low-gain gain and S11, DC at out | .ac in both modes |
| `noise` | NF | .noise at 880 MHz |
| `iip3` | IIP3 at 900 kHz and 45 MHz spacing, spread, step error | two tones of -35 dBm, fixed trapezoidal steps of 35.5 ps and again at 17.75 ps to the end of the first window, extrapolated to zero step, DFT over two whole beats |
| `lgiip3` | low-gain IIP3 at both spacings | the iip3 bench in low gain with two tones of -20 dBm and 17.75 ps steps |
| `sweep` | IIP3 from a fitted level sweep, IM3 slopes, step check | the iip3 bench's 900 kHz pair at -45 to -25 dBm in 5 dB steps at 28.4 ps and again at 14.2 ps over the first window, moved to zero step, typical only; 3:1 and 1:1 lines fitted to both IM3 sides, the lower intercept |
| `resbias` | advantage over a 10 kohm bias | the same extrapolated two-tone on the macro and on the core biased through 10 kohm and the choke |
| `stress` | collector peak, Q1's DC base current and Ic1 with and without tones | two tones of -25 dBm at 857.5 and 902.5 MHz |
| `loop` | phase margin over every crossing, crossover, gain margin | Tian's method at the replica base, both modes |
| `startup` | settling of Ic1 | supply up, then power-down and release |
| `job` | gain in both modes, switch time | the whole circuit in transient with a -30 dBm tone, mode high, low, high |
| `power` | power, power-down current, Ic1 tracking | transient, no RF |
| `core` | gain of lna_core alone | .ac on the drawn core with its coils, port and mixer, biased through the choke for Ic1 of 6.6 mA |
| `model` | the model's IIP3 and NF, the transistors' IIP3 and NF, their difference, the model's parameters | command bench (`zamterm/modelbench.py`): the operating point, a DC sweep of lna_core for g1 to g3, .ac runs of the macro with the gain units left out for the terminations, .noise, and its own two-tone at 900 kHz |
| `volterra` | the model's IIP3 and NF | the model bench without the transistors' .noise and two-tone; no row reads it |
| `touchstone` | S21 and S11 at 880 MHz in both modes | .ac from 100 MHz to 3 GHz, 50 ohm at rfin and at out in place of the port model and mixer, each port driven in turn; no row reads it |
| `curves` | gain at 880 MHz in both modes | .ac from 600 MHz to 1.2 GHz in both modes and .noise from 700 MHz to 1.05 GHz in high gain, for the datasheet's curves; no row reads it |

The measurement code is in `zamterm/` and its tests in `tests/`. The planted
faults are patches in `tests/faults/`, applied by signoff to a copy of the
project.

## Documents

- `model/volterra.py`: the Volterra model of the stage's IIP3 and NF, after the Aparin and Larson paper, sections 2 and 3; the datasheet's section on the model says how its parameters are taken.
- `doc/datasheet.rst`: the datasheet, with the pins, the application circuit, operation, the characteristics table, typical curves and limitations.
- `doc/design_review.rst`: the faults that the design reviews found and the bench that shows each.
- `doc/touchstone.rst`: the two-port data for the datasheet, how to make it and what it holds.
- `doc/design_notes.rst`: failures met while building, with their causes and fixes, and the table of crossing runs.
