Design notes
============

Each note below is a failure met while building zamterm, with its cause and
the fix that is now in the design or its benches.

Two-tone floor under gear integration
-------------------------------------

The two-tone measurement was first run on the port model into a 50 ohm
resistor, a linear network, with ``method=gear`` and uniform 28.4 ps steps.
It showed third-order products at -67.6 dBc, far above any real IM3 at
-35 dBm. The products come from the integration method, because the same run
with ``method=trap`` gives -106.9 dBc. The iip3, resbias and stress benches
use trapezoidal integration, and ``tests/test_measure.py`` runs the floor
case on every CI run.

Source resistor temperature in .noise
-------------------------------------

A resistor instance with ``temp=16.85`` was meant to hold the 50 ohm source
at 290 K. In ngspice 45 its thermal noise came out as at 317 K, at every
circuit temperature, so the instance value acts as an offset in .noise. The
port's source resistor is now noiseless, and the NF calculation adds the
source noise of 4kTR at 290 K. Both forms give the same standard noise
factor.

Self-heating in .ac loop runs
-----------------------------

The first Tian runs on the bias loop showed a loop gain of about -800 at
1 kHz, which reads as positive feedback, while the transient start-up settled
cleanly. One npn13G2 unit at 250 uA has an output conductance of +19 uS from
two operating points and from a transient step, but -17 uS in .ac below about
10 MHz. The thermal network of ngspice's VBIC gives the wrong sign in the
small-signal solution. ``lna_core`` has a parameter ``selft`` (default 1) that
reaches every npn13G2, and the loop bench alone sets it to 0. All DC,
transient and RF benches keep self-heating on.

Replica ballast and self-heating
--------------------------------

With the replica's emitter ballast at exactly the Le coil's and the emitter
bus's resistance scaled by the unit ratio, a block bench of the core with an
ideal bias loop read Ic1 4.7 to 5.6% above its set point at every corner.
The replica runs at Vce = 0.625 vcc and so about 1.4 K cooler than a Q1 unit.
The ballast is trimmed below the scaled value to cancel the thermal
difference. With the eight-unit replica it is 0.77 ohm (eight rppd strips of
6.2 ohm in parallel) against a scaled value of 1.41 ohm.

One replica unit against 24
---------------------------

The first replica was one npn13G2 unit. Over the 20 typical mismatch samples
of the power bench, Ic1 over 24 times the replica's current spanned 0.88 to
1.21. The kit's mismatch model draws the emitter area of every npn13G2
instance with a 10% sigma, independent of its Nx, so only more instances
average it out. The ratio's sigma is about 10% times sqrt(1/Nr + 1/24) for Nr
replica units at Q1's current density: 4.1% for eight units, 3.5% for twelve.
Twelve or more units would put the typical power at 11 to 12.3 mW, too close
to the 12.5 mW row, so the replica is eight units at 2.2 mA in the centre of
the array. Over the 20 typical samples the ratio now spans 0.967 to 1.061
(sigma 2.9%, signoff sim of the power bench at typ on the schematic), and
0.951 to 1.076 (sigma 3.2%) in the whole sign-off run that ``.ci/run`` made
on a clean clone of commit 26223e1, on the extracted core, whose other
device order gives other draws. The
Irep mirror copies the reference into a PMOS diode of 40 uA and is 55 times
that diode at its output. Its NMOS copies are four times longer than before,
which gives Irep a sigma of 0.85% over the same samples against 0.9% from the
kit's MOS mismatch parameters.

Loop gain with the eight-unit replica
-------------------------------------

Eight replica units raise the loop gain eightfold. Rx was cut to 500 ohm and
Cz raised to 30 pF to hold the Rx-Cz zero near 10 MHz, but with Cbig still at
10 pF the loop crossed at 78 MHz at typ, with a worst phase margin of 53.1 deg
(fast_cold, low gain) and a gain margin of 16.4 dB. Halving the amplifier's
Gm was ruled out, because its offset (120 mV at slow_hot) would double and
squeeze the Irep cascode at 1.08 V. Cbig is now 20 pF. The crossover lies
between 15 MHz (slow_hot) and 60 MHz (fast_cold) in high gain, and the worst
margin is 63 deg with both ports (loop bench at the five corners on the
schematic).

Irep cascode headroom at slow_hot
---------------------------------

The amplifier delivers the base current of Q1 and the replica from its
output branch, so its pair runs unbalanced and the loop settles rep_c above
the set point by the offset. In a transient operating-point run on the
circuits of the whole sign-off run of 2026-12-23, rep_c was 0.718 V against
0.673 V at slow_cold and 0.804 V against 0.672 V at slow_hot. At slow_hot
this leaves 0.14 V across the Irep cascode and 0.14 V across the Irep
source, about four thermal voltages at 125 C. Ic1 still tracks the replica
there (bias_tracking 0.996), because the replica's current is whatever the
mirror delivers, but a larger offset would take the cascode out of
saturation. The replica's Vbc is +0.16 V at slow_cold and -0.05 V at
slow_hot, so it stays out of saturation at both ends.

Power-down leakage of the Irep pair
-----------------------------------

The Irep output pair is 2200 um wide. With only its mirror gate pulled to vcc
in power-down, it leaked 4.45 uA at fast_hot against the 5 uA row. The
cascode gate is now pulled to vcc as well, so the pair leaks as a stack, and
the power-down current at fast_hot is 3.8 uA (power bench on the schematic).

Worst-corner IIP3
-----------------

The worst IIP3 at 900 kHz spacing was -3.22 dBm at fast_cold with the 8 pF
port, and the bias loop was already within 0.14 dB of an ideal termination.
The noise contributions at 880 MHz (noise bench with the device breakdown
printed, typ) were Q1's base resistances 0.43 dB, Q1's collector shot noise
0.24 dB, Rq 0.19 dB, Lg 0.16 dB, Q1's emitter resistance 0.10 dB, Rd
0.08 dB and the low-gain switch 0.06 dB. These attempts were run on the
schematic at the five corners with both ports:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - IIP3, fast_cold 8 pF
     - Cost
   * - Le 1.3 nH, Lg 4.7 nH, Cx 5.26 pF, Rq 75 ohm
     - -1.73 dBm
     - NF at typ 1.66 to 2.14 dB, because the larger Cx against Q1's own
       input capacitance raises both its base-resistance and its collector
       noise
   * - Reference law T^0.5 in place of PTAT (bench copy only)
     - -2.54 dBm
     - slow_hot NF 2.72 dB, gain 14.2 dB, S11 -14 dB
   * - Ic1 6.6 mA, Cx 4.4 pF, Lg 6.1 nH
     - -2.62 dBm
     - NF 2.84 dB at slow_hot
   * - Ic1 6.6 mA, Cx and Lg unchanged (built)
     - -2.70 dBm
     - none; NF 2.64 dB at slow_hot, collector peak 1.547 V

Every lever cost about 0.3 dB of NF for each dB of IIP3, mostly through Q1's
base-resistance and collector noise, which grow with Cx. More current is
limited by the power row, because the replica takes a third of Ic1. The
built design raises Ic1 by 10% with the same input network. In the whole
sign-off run that ``.ci/run`` made on a clean clone of commit 26223e1, on the
extracted core, the worst IIP3 is -2.31 dBm (fast_cold, 8 pF port) and IIP3
has a sigma of 0.11 dB over the 10 typical mismatch samples, so the worst
corner less three sigmas is -2.63 dBm. The stretch figure of +2 dBm at typical is not reached (+0.24 dBm
with the 10 pF port).

Collector peak against its budget
---------------------------------

The design budget for v(coll) - v(emit) was 1.45 V at the fast corners, set
against the model's open-base avalanche limit of 1.50 V at fast_hot. The
core reaches about 1.55 V there with two tones of -25 dBm. Only capacitors
and resistors lie between the collector and out, and out is loaded by the
mixer, so the collector swing is at least the output swing. A gain of
14.5 dB or more at 1.32 V then gives a peak of about 1.51 V or more, and
1.45 V would need the gain below the specification's 13 dB. The budget is
withdrawn, and the specification's row of 1.6 V is held.

The open-base limit is the collector voltage at which the avalanche current
equals the base current that Q1 would draw without it, so that the base
current reverses. Q1's base is not open. The loop feeds it through Lch from
about 89 ohm at DC, so the avalanche current leaves through the loop
instead of turning Q1 further on. Avalanche is taken as negligible while it
moves Ic1 by less than 1% (a fifth of the bias-tracking band) and stays
below a quarter of the avalanche-free base current.

The stress bench prints Q1's DC base current through Lch and Ic1, averaged
over the settled window with the tones and again without them. The same
decks were run by hand with ``altermod <unit>:npn13g2_nx_vbic avc1=0`` on
Q1's 24 units, which turns the model's avalanche off, so the rise in base
current is Q1's avalanche current. The bench cannot do this itself, because
altermod needs each unit's instance name and the extraction names the units
differently from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot
   * - Collector peak
     - 1.549 to 1.550 V
     - 1.540 to 1.541 V
   * - Base current, idle / tones
     - 1.622 / 1.839 uA
     - 9.681 / 9.723 uA
   * - Base current without avalanche, idle / tones
     - 1.862 / 2.105 uA
     - 10.647 / 11.191 uA
   * - Avalanche current, idle / tones
     - 0.240 / 0.266 uA
     - 0.966 / 1.469 uA
   * - Share of the avalanche-free base current, idle / tones
     - 12.9 / 12.6 %
     - 9.1 / 13.1 %
   * - Rise in Ic1 from avalanche, idle / tones
     - 0.08 / 0.07 %
     - 0.19 / 0.25 %

The tones add 0.50 uA of avalanche current at fast_hot and 0.03 uA at
fast_cold. The rest flows at the idle bias, where Vce is about 1.31 V, and
is already in every bench's operating point. Neither the port nor the base
capacitance moves a figure by more than 0.6 mV or 0.005 uA. These figures
were taken with the pads in and the 0.75 pF Csh, by
``signoff sim signoff/zamterm.toml stress --corner fast_cold,fast_hot
--samples 0 --at cport=8p,10p --at cbase=20f,80f,140f`` and its decks run by
hand with avalanche off.

Low-gain input match and load
-----------------------------

In low gain Q1 is off, and Lg, Cx and Le form a series resonance near
880 MHz, so the Cx and Le branch leaves the base at -j40 ohm. The first
bypass (series switch, L-pad with a switched shunt arm, series MIM to out)
gave S11 of -5.4 dB at typ and -4.7 dB at slow_hot, and a gain of -8.9 dB at
typ and -9.7 dB at fast_cold. A hand model of that circuit put 29% of the
power in the reflection, a third in the shunt arm and 12% in the collector
tank, which loaded out through Cout, and under 1% in the mixer. No load at
the base alone can match the port behind Lg, because it can only add
susceptance to a base that is already too capacitive; the best resistor
gives about -7 dB at nominal Cx and -6.2 dB at Cx +10%.

Three changes were tried on the schematic at the five corners:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Result
   * - Bypass ends on the collector through its series MIM, no shunt arm,
       series arm 0 to 52 ohm
     - gain -4.0 to -8.5 dB, S11 still -3.8 to -7.0 dB
   * - The same, with a switched 36 pF MIM from the emitter to ground, on in
       low gain, so Le resonates and the emitter looks resistive (built)
     - gain -5.9 to -6.8 dB, S11 -7.9 to -10.2 dB, high-gain NF within
       0.006 dB of before
   * - Cx split, 2.4 pF of it switched in the bypass and on in high gain
     - S11 -12 to -16 dB and gain near -4.5 dB, but NF 0.04 to 0.25 dB
       higher with the switch in Cx's path

The built design ends the bypass on the collector through an 18 ohm arm and
a 10 pF MIM, so the tank terminates it, and tunes Le at the emitter in low
gain. The emitter branch is tuned to Le, so a change of Le needs about 36 pF
per nH there. The 8 pF and 10 pF ports give the same figures at 880 MHz.

Bypass switch leakage at fast_hot
---------------------------------

The bypass pad was first held at ground in high gain. On the negative swings
of the collector the off series switch conducted below threshold into the
base, which cost 0.4 dB of high-gain IIP3 at fast_hot (the first bypass had
the same leak). The pad's 20 kohm now returns to mode, so it sits at vcc in
high gain, and IIP3 at fast_hot rose from -0.27 to +1.64 dBm.

Low-gain two-tone resolution
----------------------------

In low gain, IM3 with two tones of -20 dBm lies near -119 dBc. With the iip3
bench's 28.4 ps steps the two windows at fast_cold read +39.5 and +39.9 dBm,
and the bench refused the run on its 0.3 dB window check. The lgiip3 bench
uses 14.2 ps steps, which read +39.37 and +39.23 dBm at fast_cold.

Transient gain in the job bench
-------------------------------

The job bench first ran with gear integration and a 1 ns step cap. Its
high-gain figure at typical was 15.33 dB, 0.2 dB below the .ac gain, because
gear damps an 880 MHz tone at the steps that the error control chose.
Trapezoidal integration gives 15.49 dB against 15.55 dB from .ac, and the run
is shorter (83 s against 127 s).

Start-up overshoot
------------------

Ic1 overshoots after power-up and again after power-down is released, before
the loop settles within 5%. With the eight-unit replica, 20 pF Cbig and
30 pF Cz, the peak reaches 2.9 times the final value at slow_cold for about
0.14 us, against 1.65 times with the first loop. The amplifier charges Cbig
and the base node faster than the replica's collector answers through the
wide Irep mirror. The start-up row holds, and the peak current of about
0.8 mA a unit harms no device, but the overshoot is open for the next pass
on the loop.

Layout of the core
------------------

These faults were met while drawing lna_core and were fixed in
``layout/lna_core.py``:

- The cap_cmim PCell insets its TopMetal1 by 0.02 um on the 58 um parts and
  by 0.5 um on the 51.4 um part, so the bridge to the Cout plates left a
  1.6 um gap against the 1.64 um rule (TM1.b). The bridge now stops 1.8 um
  short of the MIM.
- A narrow TopMetal1 neck from the base band to Cx's top plate left 1.1 um
  notches beside it (TM1.b). The neck now spans the plate's full width.
- The ground bars' Via1 arrays overlapped the side straps' arrays on another
  grid, 704 hits of V1.b. The bars' vias now stop 0.5 um short of the straps.
- 3 um Metal5 joins gave about 1.3 ohm on both the base and the emitter bus.
  20 um bands and stacked 5 um straps bring them to about 0.35 ohm.
- The ground ring is 1 um of Metal1, about 7 ohm from the ballast to its
  first label, so the ``gnd`` label sits on the ballast's ground fill and the
  replica's 2.2 mA does not cross the ring.

Magic's extraction of the core keeps no subcircuit parameter, so the loop
bench's ``selft=0`` stopped ngspice, and it numbers the eight replica units,
so the power bench's probes found no vector. ``make extract`` adds the
``selft`` switch to the extracted subcircuit and names the units on rep_c,
rep_b and rep_e as in the schematic; ``signoff/zamterm.toml`` names that
netlist as the core's extraction. If either edit stops matching, ngspice
fails instead of running on a wrong netlist.

Bus resistance outside the extraction
-------------------------------------

The extraction is capacitance only. From the drawn geometry (squares times
the sheet resistance of each metal, 9 ohm a Via1 to Via4 cut), the base bus
adds about 0.33 ohm and the emitter bus about 0.37 ohm from the port labels
to the 24 units in parallel, against 0.37 ohm in the Le coil. The noise and
iip3 benches were run once on the schematic with 0.41 ohm and 0.43 ohm added
(the first drawing's estimate) at typ, slow_hot and fast_cold:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Without
     - With the bus resistors
   * - NF, typ / slow_hot
     - 1.63 / 2.63 dB
     - 1.73 / 2.76 dB
   * - IIP3 900 kHz, fast_cold 8 pF / 10 pF
     - -2.67 / -2.57 dBm
     - -3.20 / -3.02 dBm
   * - IIP3 900 kHz, typ 8 pF / 10 pF
     - -0.47 / -0.25 dBm
     - -0.74 / -0.48 dBm

Part of the IIP3 loss was the emitter bus's DC drop, which the replica did
not see, so Ic1 fell. The benches now carry both estimates as a bench part
beside the macro (``core_buses``, between the coils and the macro's base and
emit pins), the nearest place to the buses that the extracted subcircuit
allows, and every figure is judged with them. The replica ballast is sized
for them: 3 x (0.37 ohm Le coil + 0.37 ohm emitter bus) less the 0.64 ohm
thermal trim, 1.58 ohm, drawn as eight rppd strips of 12.7 ohm (40 by
1.68 um). With the buses in, ``signoff sim signoff/zamterm.toml power`` at
the five corners read Ic1 over 24/8 times the replica's current from 0.988
(slow_hot) to 0.999 (slow_cold), against 1.012 to 1.020 before, and IIP3 at
typ with the 10 pF port fell from +0.24 to -0.31 dBm. The replica's own
wiring from rep_e to ground (about 0.28 ohm) is not in the benches, since it
lies inside the extracted cell. It lifts the replica's base by about 0.6 mV,
so on silicon Ic1 reads about 2% over the
simulated ratio.

Two-tone floor of the level sweep
---------------------------------

The sweep bench steps the iip3 bench's 900 kHz pair over -45, -40, -35, -30
and -25 dBm, two ngspice runs a level, side by side. Every level runs at
fixed trapezoidal steps of 28.4 ps over the settling time and both windows,
and again at 14.2 ps to the end of the first window, and its figures are
moved to zero step from the two (see "Step error of the two-tone benches",
the level sweep). Until then the -45 dBm level alone ran again at 7.1 ps, as
a check, and the attempts below were made that way, with ``reltol=1e-7``
and ``trtol=7000`` in the level decks in place of the header's
``reltol=1e-4``. The decks now set ``reltol=1e-7 trtol=1e6 vntol=1e-10``.

Besides the half-bin floor and the 3:1 slope checks, the bench prints these
figures of its runs at half the step:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``step_ps``, ``check_step_ps``
     - Step of every level and of the runs at half the step, read from the
       time points of the windows. A run whose steps there are not fixed,
       levels or half-step runs at unequal steps, or half-step runs at other
       than half the step fail.
   * - ``step_floor_dbc``
     - Change of the -45 dBm IM3 phasors over the first window between the
       two runs, against the smaller tone. IM3 at -45 dBm must lie 20 dB or
       more above it.
   * - ``step_change_low_db``, ``step_change_high_db``
     - IIP3 of each IM3 side of the -45 dBm level over the first window at
       half the step, less the same at the step.
   * - ``step_change_db``
     - The larger of the two in magnitude, with its sign.
   * - ``step_error_mNN_db``, ``step_error_db``
     - What the step alone would have overstated each level's IIP3 by, and
       the largest of them: the level's figure at the step less its figure
       at zero step.

A two-tone figure stands only where a smaller step moves it by less than
0.1 dB. The bench cannot show that for its fitted IIP3 on every run, so it is
shown by runs of the whole sweep at smaller steps, which you make by passing
the step to the bench (``--at tstep=7.1p``; the setting was called ``step``
in the attempts below). ``make stepcheck-sweep`` runs it at 14.2, 7.1 and
3.55 ps.

At -45 dBm the IM3 at ``out`` is about 140 nV on 0.6 V, under the Newton
tolerance that ``reltol=1e-4`` allows. The error that it leaves is periodic,
so the half bins cannot see it, and it changes erratically with the step.
Taken against the cube of the tones, the -45 dBm IM3 phase read 108 degrees at 14.2 ps and
60 degrees at 7.1 ps, against 116 degrees at -40 and -35 dBm. This, and not
the step, set the step floor of the first two attempts below.

Single -45 dBm runs (copies of the bench's level deck, run with
``ngspice -b`` in the run folder's start-up settings) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Options in the level deck
     - Step (ps)
     - IIP3 low / high (dBm)
     - CPU (s)
   * - ``reltol=1e-4`` (header)
     - 28.4
     - +4.24 / +4.46
     - 74
   * - ``reltol=1e-6``, steps left to the truncation-error control
     - 28.4
     - -9.67 / -9.68
     - 296
   * - ``reltol=1e-5 trtol=70``
     - 28.4
     - +4.60 / +4.82
     - 81
   * - ``reltol=1e-6 trtol=700``
     - 28.4
     - +4.65 / +4.88
     - 75
   * - ``reltol=1e-7 trtol=7000``
     - 28.4
     - +4.64 / +4.84
     - 93
   * - ``reltol=1e-7 trtol=7000``
     - 14.2
     - +4.40 / +4.54
     - 172
   * - ``reltol=1e-8 trtol=70000``
     - 14.2
     - +4.42 / +4.56
     - 166
   * - ``reltol=1e-9 trtol=700000``
     - 14.2
     - +4.40 / +4.54
     - 221

ngspice's truncation-error control scales with trtol times reltol, so trtol
must rise by the factor that reltol falls. Otherwise the control cuts the
step (median 8.9 ps) and IIP3 reads 14 dB low, like the free-step run near
the 2w null. With the product held at 7e-4 every step stays at tmax.
From ``reltol=1e-6`` down, the -45 dBm IM3 reads 116 to 119 degrees at every
step. A residue of a few hundredths of a dB remains that moves with reltol
(at 7.1 ps, 1e-7, 1e-8 and 1e-9 read +4.26, +4.30 and +4.35 dBm), with IM3
phasor changes of -124 to -141 dBc. The decks use ``reltol=1e-7``, ten times
under the value from which the tolerance stopped mattering, at up to 25%
more CPU than 1e-6.

At -35 dBm with ``reltol=1e-7`` the step converges as its square. IIP3 of
the low side read +4.695, +4.448, +4.387 and +4.370 dBm at 28.4, 14.2, 7.1
and 3.55 ps, changes of -0.247, -0.061 and -0.017 dB. At -45 dBm the same
steps read +4.639, +4.399, +4.259 and +4.169 dBm, because the residue above
adds to the square-law part.

Every attempt is a run of
``signoff sim signoff/zamterm.toml sweep --corner typ -j 1 --samples 0 --out DIR``
(with ``--at step=7.1p``, today ``tstep``, for the check), at typ on the extracted lna_core
with the 10 pF port, alone on the 8 cores. IIP3 figures are the low side,
which is the lower.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 11 11

   * - Run
     - IM3 at -45 dBm / step floor (dBc)
     - Margin (dB)
     - IIP3 by level, -45 to -25 dBm
     - Fitted IIP3 (dBm), slopes
     - Wall (min)
     - CPU (s)
   * - 28.4 ps, check 14.2 ps, ``reltol=1e-4`` (before)
     - -98.5 / -110.6
     - 12.1, refused
     - +4.24, +4.62, +4.72, +4.84, +5.20
     - +4.75, 2.85 to 2.96
     - 2.6
     - 557
   * - 14.2 ps, check 7.1 ps, ``reltol=1e-4``
     - -97.0 / -98.9
     - 1.9, refused
     - +3.51, +4.25, +4.42, +4.56, +4.91
     - +4.34, 2.68 to 2.94 (refused)
     - 4.9
     - 1127
   * - 14.2 ps, check 7.1 ps, ``reltol=1e-7`` (chosen)
     - -98.8 / -127.1
     - 28.3
     - +4.40, +4.42, +4.45, +4.56, +4.90
     - +4.56, 2.86 to 3.00
     - 6.1
     - 1380
   * - 7.1 ps, check 3.55 ps, ``reltol=1e-7``
     - -98.5 / -131.6
     - 33.1
     - +4.26, +4.35, +4.39, +4.50, +4.84
     - +4.47, 2.86 to 2.98
     - 13.1
     - 2766

In the chosen run the -45 dBm check moves IIP3 by -0.140 dB (low side) and
-0.164 dB (high side). The run at 7.1 ps moves the fitted IIP3 from +4.555
to +4.471 dBm on the low side (-0.084 dB) and from +4.689 to +4.599 dBm on
the high side (-0.090 dB), under 0.1 dB. The levels from -40 to -25 dBm move
by -0.06 to -0.075 dB and the -45 dBm level by -0.14 dB. The lowest level's
own change is above 0.1 dB, so you cannot take a single level's IIP3 at
-45 dBm to 0.1 dB from this bench. The fitted figure is the one that stands.
At -45 and -35 dBm, 28.4 ps overstates IIP3 by about 0.25 dB against
14.2 ps because of the frequency warp near the 2w resonance, so only 14.2 ps
or less can meet the 0.1 dB rule.

The 7.1 ps sweep would also meet both rules, but its 3.55 ps check alone
takes over 10 minutes, so it stays a check outside CI. The levels stay at
-45 to -25 dBm, because the margin to the step floor is 28 dB at the bottom
and the neighbour slopes from -30 to -25 dBm are 2.86, inside 3 +/- 0.2.
Extrapolation of h and h/2 to zero step was not needed and was not run.

The run of ``make sweep`` of 2026-12-23 gave the figures of the chosen row.
It took 6.5 minutes of wall time and 1460 s of CPU. ``doc/sweep.csv`` now
lists each level of the run of 2026-12-24, on the built circuit with every
level moved to zero step.

The two-tone measurement resamples a window onto as many points as the run
has steps in it, at a spacing a little off the step, so the spline's own
error is modulated slowly and lands beside the tones. On ideal tones at
fixed steps it reads -129 dBc in the IM3 bins at 28.4 ps, -151 dBc at
14.2 ps and -175 dBc at 7.1 ps. That is the -128 dBc half-bin floor and most
of the 0.13 dB window change of the sweep at 28.4 ps. At 14.2 ps it lies
more than 50 dB under every IM3 of the sweep. The synthetic runs of
``tests/test_sweep.py`` therefore use fixed 14.2 ps steps, and their check
runs 7.1 ps.

The deck selects KLU to shorten its transients. A copy of the deck cut to
two levels of 0.4 us, run once with KLU and once with Sparse 1.3, gave the
same output within 0.3 nV and the same .ac gains within 3 nV.
``tests/test_sweep.py`` holds the floor of the port model into 50 ohm below
-119 dBc at -45 dBm in the second window after the 0.3 us settling time,
from which every figure is taken.

Two-tone floors of the circuit
------------------------------

The floor that the two-tone benches first rested on was measured on the
port model into 50 ohm, a linear network, not on the circuit. Every
two-tone run now reads its own floor. Each tone and product of a pair lies
on a whole bin of one window (one beat, 1.111 us at 900 kHz spacing, 400 ns
at 45 MHz), so a DFT over the last two windows holds in its half bins only
what is not periodic in the run: residual settling, the leakage of a tone
whose amplitude still drifts, and step noise. The largest half bin beside
either IM3 product is the floor. A drifting tone leaks into the IM3 bins of
one window too, at half the level of the nearest half bin, so the floor is
pessimistic by about 6 dB for a drift. A run fails when the IM3 of the side
that sets its figure lies less than 20 dB above it. The iip3, lgiip3,
resbias, sweep and model benches print ``im3_*_dbc`` and ``floor_*_dbc``.

The level sweep also runs its lowest level again at half its step, and the
change of the IM3 phasors between the two runs is its ``step_floor_dbc``. It catches the error that the steps make in the periodic
part of the response, which the half bins cannot see.

Before the second-harmonic network, at typ with the 10 pF port
(``signoff sim`` of iip3, resbias, lgiip3 and sweep on the extracted core,
with the bus estimates in):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - IM3 (dBc)
     - Floor (dBc)
     - Margin (dB)
   * - iip3, 900 kHz / 45 MHz, tones of -35 dBm
     - -69.5 / -69.1
     - -128.6 / -138.8
     - 59 / 70
   * - resbias, looped / 10 kohm
     - -69.5 / -60.4
     - -128.7 / -129.2
     - 59 / 69
   * - lgiip3, 900 kHz / 45 MHz, tones of -20 dBm
     - -106.7 / -109.2
     - -143.8 / -161.9
     - 37 / 53
   * - sweep, -45 dBm, half bins
     - -89.3
     - -128.2
     - 39
   * - sweep, -45 dBm, half the step
     - -89.3
     - -120.3
     - 31

The floor in dBc hardly moves with the level (-125 to -138 dBc from -45 to
-25 dBm), and the step's own floor is about 31 dB under IM3, a 0.25 dB
error. At an IIP3 of +12 dBm the IM3 at -45 dBm would lie near -114 dBc, only
6 dB over the step's floor, so a higher IIP3 moves the sweep's bottom level
up.

The sweep now runs each level as an ngspice run of its own, side by side,
with the half-step run beside them. The single deck of five levels took
940 s on one core. At 28.4 ps the six runs took about 150 s of wall time and
520 s of CPU at typ, and at today's 14.2 ps with the tighter tolerance
(see the section above) about 6 minutes and 1400 s.

Crossings of the corner ranges
------------------------------

The five sign-off corners move the MOS devices, the passives and the HBT in
the same direction. The specification's ranges (1.08 to 1.32 V, -40 to
125 C, process) also allow crossings of them, and before the corners count
as closed the short benches of every block are run once at those crossings,
outside CI. Slow and cold at 1.08 V is the sign-off corner slow_cold. The
six other crossings were last run on the built circuit: the pads, the
0.65 pF Csh and 80 fF on the base pin, with the extracted lna_core and the
other blocks as schematics, as the sign-off configuration simulates them
(the working tree of commit 7548774, whose circuits and benches are those of
run D). Every row held at every crossing, so none is kept as a corner of its
own.

The crossings are corners in a copy of signoff/zamterm.toml, with the six
``[[corner]]`` tables below appended. You must keep such a copy out of
signoff/, because CI runs every configuration there. The locked corners come
in through the included limits file and stay in the copy, and
``--corner`` picks the crossings.

.. list-table::
   :header-rows: 1

   * - name
     - process
     - vdd
     - temp
     - res
     - cap
     - hbt
   * - fast_hot_low_supply
     - ff
     - 1.08
     - 125
     - bcs
     - bcs
     - bcs
   * - slow_mos_fast_passives_cold
     - ss
     - 1.08
     - -40
     - bcs
     - bcs
     - bcs
   * - slow_mos_fast_passives_hot
     - ss
     - 1.08
     - 125
     - bcs
     - bcs
     - bcs
   * - fast_mos_slow_passives_cold
     - ff
     - 1.32
     - -40
     - wcs
     - wcs
     - wcs
   * - fast_mos_slow_passives_hot
     - ff
     - 1.32
     - 125
     - wcs
     - wcs
     - wcs
   * - slow_hbt_fast_passives_cold
     - ss
     - 1.08
     - -40
     - bcs
     - bcs
     - wcs

The benches are sparam and noise for lna_core and the bypass, loop for
bias_amp, power and startup for bias_mirror, and stress and iip3 for the
stage. sparam, noise, power and startup run at the deck's 10 pF port, and
loop, stress and iip3 at both port capacitances. The commands, from the
project's root, were::

   signoff sim /tmp/crossings2/crossings.toml sparam noise power startup --corner fast_hot_low_supply,slow_mos_fast_passives_cold,slow_mos_fast_passives_hot,fast_mos_slow_passives_cold,fast_mos_slow_passives_hot,slow_hbt_fast_passives_cold -j 4 --samples 0 --out /tmp/crossings2/short

   signoff sim /tmp/crossings2/crossings.toml loop stress iip3 --corner fast_hot_low_supply,slow_mos_fast_passives_cold,slow_mos_fast_passives_hot,fast_mos_slow_passives_cold,fast_mos_slow_passives_hot,slow_hbt_fast_passives_cold --at cport=8p,10p -j 4 --samples 0 --out /tmp/crossings2/ports

With four ngspice runs at a time, the first took 46 s of wall time and the
second 22 min 54 s, the latter beside other runs on the 8 cores. Call this
run X2; run X is the one before the pads, below.

IIP3 is given as 900 kHz / 45 MHz in dBm. The iip3 bench now extrapolates
each figure to zero step from 28.4 and 14.2 ps (see "Step error of the
two-tone benches"); it printed step errors of 0.09 to 0.34 dB at 900 kHz,
what 28.4 ps alone would have overstated.

.. list-table:: Run X2
   :header-rows: 1
   :widths: 28 9 9 9 10 10 13 13 9

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Low-gain gain (dB)
     - Low-gain S11 (dB)
     - IIP3, 8 pF
     - IIP3, 10 pF
     - Spread, 8 / 10 pF (dB)
   * - fast_hot_low_supply
     - 15.91
     - -17.5
     - 1.68
     - -7.17
     - -8.9
     - +4.76 / +4.28
     - +5.68 / +5.28
     - 0.48 / 0.40
   * - slow_mos_fast_passives_cold
     - 16.01
     - -16.9
     - 1.00
     - -7.09
     - -8.7
     - -0.06 / -1.02
     - +0.71 / -0.19
     - 0.95 / 0.90
   * - slow_mos_fast_passives_hot
     - 15.86
     - -17.7
     - 1.71
     - -7.21
     - -8.8
     - +4.72 / +4.28
     - +5.64 / +5.28
     - 0.44 / 0.36
   * - fast_mos_slow_passives_cold
     - 15.30
     - -23.0
     - 1.43
     - -6.28
     - -7.5
     - +2.09 / +1.18
     - +2.70 / +1.48
     - 0.91 / 1.22
   * - fast_mos_slow_passives_hot
     - 15.20
     - -21.5
     - 2.39
     - -6.55
     - -7.4
     - +5.77 / +5.65
     - +6.28 / +6.13
     - 0.12 / 0.15
   * - slow_hbt_fast_passives_cold
     - 15.44
     - -20.0
     - 1.22
     - -7.11
     - -8.7
     - -0.34 / -0.78
     - +0.31 / -0.06
     - 0.44 / 0.37

The low-gain gain here is the sparam bench's small-signal figure
(``lg_gain_db``); the low_gain row reads the job bench's transient, which
was not run at the crossings. The collector peak, phase margin and gain
margin below are the worse of the two ports. The phase margin is the worse
gain mode, which is low gain at every crossing, so it does not depend on the
port.

.. list-table:: Run X2
   :header-rows: 1
   :widths: 28 10 10 10 10 10 11 11

   * - Crossing
     - Collector peak (V)
     - Loop PM (deg)
     - Loop GM (dB)
     - Ic1 tracking
     - Start-up (us)
     - Power-down (uA)
     - Power (mW)
   * - fast_hot_low_supply
     - 1.300
     - 66.3
     - 23.3
     - 0.981
     - 0.54
     - 2.96
     - 13.17
   * - slow_mos_fast_passives_cold
     - 1.308
     - 65.4
     - 26.5
     - 0.981
     - 0.70
     - 0.010
     - 7.48
   * - slow_mos_fast_passives_hot
     - 1.299
     - 66.3
     - 23.5
     - 0.980
     - 0.58
     - 0.41
     - 12.86
   * - fast_mos_slow_passives_cold
     - 1.511
     - 63.9
     - 23.8
     - 1.008
     - 0.65
     - 0.017
     - 9.55
   * - fast_mos_slow_passives_hot
     - 1.502
     - 65.7
     - 23.7
     - 1.010
     - 0.55
     - 3.09
     - 16.64
   * - slow_hbt_fast_passives_cold
     - 1.290
     - 66.1
     - 27.4
     - 0.981
     - 0.70
     - 0.010
     - 7.48

The worst figure over the crossings against each row, run X2:

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Row
     - Limit
     - Worst
     - Crossing
   * - gain
     - at least 13 dB
     - 15.20 dB
     - fast_mos_slow_passives_hot
   * - noise_figure
     - at most 3.0 dB
     - 2.39 dB
     - fast_mos_slow_passives_hot
   * - s11_corners
     - at most -9 dB
     - -16.9 dB
     - slow_mos_fast_passives_cold
   * - iip3
     - at least -4 dBm
     - -0.34 dBm
     - slow_hbt_fast_passives_cold, 8 pF
   * - iip3_spread
     - at most 2 dB
     - 1.22 dB
     - fast_mos_slow_passives_cold, 10 pF
   * - collector_peak
     - at most 1.6 V
     - 1.511 V
     - fast_mos_slow_passives_cold
   * - loop_phase_margin
     - at least 45 deg
     - 63.9 deg
     - fast_mos_slow_passives_cold
   * - loop_gain_margin
     - at least 10 dB
     - 23.3 dB
     - fast_hot_low_supply
   * - startup
     - at most 5 us
     - 0.70 us
     - slow_hbt_fast_passives_cold
   * - low_gain_s11
     - at most -6 dB
     - -7.4 dB
     - fast_mos_slow_passives_hot
   * - bias_tracking
     - 0.95 to 1.05
     - 0.980 and 1.010
     - slow_mos_fast_passives_hot, fast_mos_slow_passives_hot
   * - power_down
     - at most 5 uA
     - 3.09 uA
     - fast_mos_slow_passives_hot

Every row held. The power row is stated at typ only, so the crossings do not
judge it. It is printed above, and three crossings lie above 12.5 mW
(fast_hot_low_supply, slow_mos_fast_passives_hot and
fast_mos_slow_passives_hot, at most 16.64 mW). Because ``--corner`` replaces
the corners of every row, signoff sim also judges the typical-corner stretch
rows (iip3_typ_stretch, iip3_aim_typ) at the crossings, and those lines do
not apply.

The cold crossings with fast passives still give the lowest IIP3 of any
corner. With the 8 pF port, slow_hbt_fast_passives_cold reads -0.34 dBm at
900 kHz and slow_mos_fast_passives_cold -1.02 dBm at 45 MHz, where the
lowest sign-off corner (fast_cold, 8 pF, run B) reads +0.06 and -1.00 dBm.
That leaves 3.66 dB to the iip3 row at 900 kHz. The project's aim of 0 dBm
at every corner (iip3_aim_corners, a stretch row that gates nothing) is
missed at these two crossings with the 8 pF port, at -0.34 and -0.06 dBm.
At 1.32 V the collector peak of 1.51 V lies under the 1.6 V row, with
avalanche negligible at the fast sign-off corners (see "Collector peak
against its budget").

Against run X, the same crossings on the circuit before the pads (commit
1cf78af, 0.75 pF Csh, iip3 taken at 28.4 ps alone): IIP3 at 900 kHz moved
by -0.06 to +0.30 dB with the 8 pF port and by -0.03 to +0.45 dB with the
10 pF port, and the lowest figure rose from -0.44 to -0.34 dBm. Run X's
figures carried the step error that run X2 takes off (0.09 to 0.34 dB at
900 kHz), so the pads with the retuned network lifted IIP3 at the crossings
by more than these differences. The largest spread fell from 1.31 to
1.22 dB. Gain fell by at most 0.08 dB and NF rose by at most 0.01 dB; S11
improved by up to 0.6 dB; low-gain S11, the loop margins and the power
figures moved by at most 0.1 dB, 0.1 deg and 0.03 uA; the collector peak by
at most 3 mV. Run X read:

.. list-table:: Run X, before the pads
   :header-rows: 1
   :widths: 28 9 9 9 10 13 13 9

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Low-gain S11 (dB)
     - IIP3, 8 pF
     - IIP3, 10 pF
     - Spread, 8 / 10 pF (dB)
   * - fast_hot_low_supply
     - 15.92
     - -16.9
     - 1.67
     - -8.9
     - +4.46 / +4.00
     - +5.24 / +4.89
     - 0.46 / 0.35
   * - slow_mos_fast_passives_cold
     - 16.01
     - -16.4
     - 1.00
     - -8.8
     - -0.22 / -1.15
     - +0.47 / -0.39
     - 0.93 / 0.85
   * - slow_mos_fast_passives_hot
     - 15.87
     - -17.2
     - 1.70
     - -8.9
     - +4.42 / +3.99
     - +5.19 / +4.88
     - 0.43 / 0.32
   * - fast_mos_slow_passives_cold
     - 15.37
     - -22.9
     - 1.42
     - -7.6
     - +2.15 / +1.15
     - +2.73 / +1.42
     - 1.00 / 1.31
   * - fast_mos_slow_passives_hot
     - 15.28
     - -21.4
     - 2.39
     - -7.5
     - +5.74 / +5.56
     - +6.22 / +6.04
     - 0.18 / 0.18
   * - slow_hbt_fast_passives_cold
     - 15.45
     - -19.5
     - 1.21
     - -8.7
     - -0.44 / -0.89
     - +0.16 / -0.20
     - 0.44 / 0.36

Not run at the crossings: the job, lgiip3, resbias, model and volterra
benches, the sweep, second, touchstone and curves benches, mismatch samples
(``--samples 0``), the ends of the base pin's capacitance range, and the
whole ``signoff run``. sparam, noise, power and startup ran with the 10 pF
port only. The iip3 figures were extrapolated to zero step but not checked
at a smaller step at the crossings. The low-gain gain from the job bench,
the low-gain two-tone and the model's agreement are therefore known at the
five sign-off corners only.

Two-port data against the sparam bench
--------------------------------------

The first .s2p at typical read S11 of -22.9 dB at 900 MHz, where the sparam
bench reads -19.8 dB. The touchstone bench ends ``out`` in 50 ohm and the
sparam bench in the mixer input, and S12 of -39 dB carries that load back to
the input. Loaded with 1 kohm and 0.4 pF in parallel, and with the duplexer's
pi model cascaded in front, the .s2p gives the sparam figures to their printed
digits:

.. list-table::
   :header-rows: 1

   * - Figure
     - From the .s2p
     - sparam bench
   * - S11, 860 to 900 MHz, typ
     - -19.83 dB
     - -19.83 dB
   * - Gain into the mixer, typ
     - 15.536 dB
     - 15.536 dB
   * - S11, slow_hot
     - -14.83 dB
     - -14.83 dB
   * - Gain into the mixer, slow_hot
     - 14.575 dB
     - 14.575 dB
   * - Low-gain S11, typ
     - -9.74 dB
     - -9.74 dB
   * - Low-gain gain into the mixer, typ
     - -6.038 dB
     - -6.038 dB

S21 into 50 ohm at 880 MHz is 10.80 dB at typical, against the voltage gain
of 15.54 dB into the mixer load. The user guide on two-port data states both
loads. The runs were ``make touchstone`` and ``signoff sim
signoff/zamterm.toml sparam --corner typ -j 1 --samples 0``, the same at
slow_hot.

Volterra model against the transistors
--------------------------------------

The first model took Table I of the Aparin and Larson paper as printed, with
Cx and the wiring between base and emitter added to C_JE across the
intrinsic junction, and Z1 and Z2 as the base and emitter terminations with
the gain units left out. At typical it gave -2.55 dBm against +0.24 dBm from
the transistors' two-tone, 2.79 dB apart, the model low at every corner.
Before any change, the linear part was checked. The model's gain from the
generator to ``out`` at 879.75 MHz (g1 A1 times the measured transfer from
the collector to ``out``) read 16.69 dB, where the .ac run reads 15.54 dB. A
1.15 dB error in A1 alone costs about 3.4 dB of IIP3, because IIP3 goes as
1/``|A1|^3``, so the missing terms were in the linear network.

Two were found. Cx is an external MIM from the base pin to the emitter pin,
so its current does not cross rB (3.7 ohm) or rE (1.2 ohm), which Table I
assumes of C_JE. And the array's base-collector capacitance (43 fF of
junction and overlap, 21 fF of wiring) sees the collector swing of about 10
times vpi across the 42 ohm load, which adds about 16% to the current in Cx.
The model now solves the stage in the measured three-port at base, emit and
coll by nodal analysis, with rB and rE as series elements, C_JE across the
intrinsic junction and Cmu from the intrinsic base to the collector. Without
Cmu and with a diagonal three-port it returns Table I to rounding (a test in
``tests/test_volterra.py``). At typical, Cx moved outside rB and rE brought
the figure to -0.45 dBm, and Cmu to +0.10 dBm. Equation 2 and the g1 to g3
from the DC sweep were not changed, and no factor was fitted.

The spacing sweep then read +0.22 dBm at 45 MHz, where the iip3 bench reads
-0.64 dBm. At 45 MHz the tones lie at 857.5 and 902.5 MHz and the products
at 812.5 and 947.5 MHz, outside the input match's flat part. The model now
takes A1 at each tone, H at each product and k at each second-order
frequency (``two_tone_iip3`` in ``model/volterra.py``), which gives
-0.73 dBm at 45 MHz and leaves the 900 kHz figure within 0.02 dB.

The model's NF reads 0.08 to 0.28 dB below .noise over the corners. It
counts every passive loss outside the gain units as thermal noise at the
ambient temperature, rB, rE and both shot noises, but not the bias
amplifier's MOS noise behind the choke or the substrate resistors of the
npn13G2 units. These were not run separately, and NF agreement is not a row.

The runs were ``signoff sim`` of the model bench at the five corners while
the model was built, on 2026-12-23. With the committed model, the whole
sign-off run that ``.ci/run`` made on a clean clone of commit 26223e1 reads
the following (the model bench, 10 pF port):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3
     - Table I as printed
     - Transistors
     - Error
     - Model NF
     - .noise NF
   * - typ
     - +0.12 dBm
     - -2.55 dBm
     - +0.24 dBm
     - 0.13 dB
     - 1.56 dB
     - 1.71 dB
   * - slow_cold
     - -1.49 dBm
     - -5.10 dBm
     - -1.34 dBm
     - 0.15 dB
     - 1.44 dB
     - 1.72 dB
   * - slow_hot
     - +2.61 dBm
     - -0.21 dBm
     - +1.68 dBm
     - 0.93 dB
     - 2.51 dB
     - 2.75 dB
   * - fast_cold
     - -2.73 dBm
     - -4.77 dBm
     - -2.19 dBm
     - 0.54 dB
     - 1.01 dB
     - 1.09 dB
   * - fast_hot
     - +2.07 dBm
     - +0.43 dBm
     - +2.50 dBm
     - 0.43 dB
     - 1.75 dB
     - 1.83 dB

The largest error, 0.93 dB at slow_hot, is below the 1 dB at which a
missing term is sought, so no further term was added.

Dummy units in the extracted core
---------------------------------

The whole sign-off run of 2026-12-23 took 34.5 minutes on 8 cores, over the
30 minutes that CI aims at. Magic's netlist of lna_core holds the 28 dummy
units of the ring, each with its collector, base, emitter and substrate on
gnd. They carry no current and load no net, yet they were 28 of the 60
npn13G2 instances that every time step evaluates. ``make extract`` now
leaves them out of the netlist that the benches simulate. The iip3 deck at
typical, cut to 0.4 us and 0.1 us of transient, wrote every point of
``v(out)`` and every .ac gain identical to the last digit with and without
them, and ran in 35 s instead of 53 s. LVS and the core's own sign-off use
signoff's extraction, which keeps them.

The whole run on a clean clone then took 23.3 minutes. Its nominal figures
equal those of the run with the dummies, except start-up and power-down
current, which moved in the fourth and sixth digit. The mismatch samples
did change. Each dummy took its own mismatch draws, so without them the
fixed seeds give every later device other values, a new set of 20 and 10
samples. Over them the worst S11 moved from -18.9 to -18.7 dB, the worst
power from 11.46 to 11.43 mW, the IIP3 sigma from 0.10 to 0.11 dB and the
lowest sample IIP3 from +0.05 to +0.01 dBm. Every row still holds.

Base termination at the difference frequency
--------------------------------------------

Once a network at the base removes most of the 2w term of equation 2 (the
Aparin and Larson paper, section 3), the difference-frequency term sets IIP3
again, and any change of the base's termination between 100 kHz and 45 MHz
splits the 900 kHz and 45 MHz figures. The termination was measured with the
model bench's network runs (the macro with the 24 gain units left out, the
shunt branch from the base to ground), at the five corners with both port
capacitances, and the model then gave IIP3 at both spacings with the 2w
contribution to epsilon set to zero. That null is the model's alone and no
circuit gives it exactly.

On the circuit as it stood, the base saw 150 to 218 ohm at 900 kHz and up to
403 ohm near 13 MHz (slow_hot). Almost none of the 900 kHz figure came from
the loop. A current injected at the base divided as follows at 900 kHz:

.. list-table::
   :header-rows: 1

   * - Part
     - typ
     - slow_hot
     - fast_cold
   * - Choke (DC resistance of the Q-15 model)
     - 36.9 ohm
     - 36.9 ohm
     - 36.9 ohm
   * - Rd
     - 101.6 ohm
     - 112.5 ohm
     - 91.7 ohm
   * - Low-gain switch
     - 36.2 ohm
     - 54.0 ohm
     - 24.3 ohm
   * - Loop output at the amplifier
     - -3.2+j9.1 ohm
     - 12.0+j17.4 ohm
     - -3.2+j6.6 ohm

The loop's small negative resistance below 1 MHz comes from self-heating,
whose .ac conductance has the wrong sign (see the note on self-heating in .ac
loop runs). With self-heating off in a scratch copy of the built circuit's
network run at typ, the loop reads +1.2 ohm at 100 kHz and the base 90 ohm
instead of 88 ohm. The
hump near 10 to 20 MHz is the loop's own output impedance, which rises
toward 1/(Gm gm Rx) above the Rx-Cz zero and peaks near the crossover. At
slow_hot it reached 207 ohm, because the amplifier ran 128 mV off balance to
deliver the base current of beta 228 units, which left 0.14 V across the
Irep cascode and lowered the loop's gain there.

The changes below were made one at a time in ``circuits/bias_amp.sp``. Each
was run with the volterra bench at the five corners, the same network runs
with both ports, and the loop bench at the five corners with both ports.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Termination, slow_hot 10 pF, 900 kHz / peak
     - Result
   * - None
     - 217 / 398 ohm
     - spread with the 2w term nulled 6.3 dB at slow_hot, 2.1 dB at
       slow_cold
   * - Switch three times wider (12 ohm at typ), Rd 40 ohm, Rb_rep
       rescaled to 268 ohm
     - 111 / 291 ohm
     - held; PM 64.8 deg, GM 22.7 dB, NF at slow_hot 2.85 to 2.70 dB
   * - Amplifier doubled (tail 300 uA, pair and mirror twice as wide,
       Rs 500 ohm), Cbig 40 pF
     - 102 / 193 ohm
     - failed; power-down current at fast_hot 6.57 uA against 5 uA
   * - The same, with rep_c pulled low in power-down
     - 102 / 193 ohm
     - held; power-down current 3.09 uA
   * - Rs 250 ohm, Rx 600 ohm, Cz 25 pF, Cbig 55 pF
     - 101 / 158 ohm
     - failed; the iip3 bench's operating point did not converge at
       slow_hot with either port
   * - The same with Rs 300 ohm (built)
     - 101 / 164 ohm
     - held; PM 62.7 deg, GM 23.1 dB

The power-down failure came from the wider tail. In power-down the Irep
source's leak lifted rep_c to 1.06 V and turned M1 on, so the tail's
subthreshold leak flowed through the diode M3 and was mirrored once more by
M4 into the pull-down on ``bias``. An NMOS now holds rep_c at ground in
power-down, which turns the pair off and leaves the tail's leak in a stack.

The operating-point failure is numerical. With Rs at exactly 250 ohm the
iip3 deck's operating point (trapezoidal, KLU) failed gmin and source
stepping and its transient start at slow_hot, while Rs of 263 to 328 ohm
(six values) converged to the same point within 0.1 mV, and Rs of 500 ohm
converged as well. The built 300 ohm lies inside that range, and the
iip3 deck's operating point converges with it at the five corners and both
ports.

The base's termination before and after, from the network runs (ohm):

.. list-table::
   :header-rows: 1

   * - Corner, port
     - 100 kHz
     - 900 kHz
     - 10 MHz
     - 45 MHz
     - Peak, 100 kHz to 45 MHz
   * - typ, 8 pF
     - 173 / 88
     - 172 / 88
     - 261 / 117
     - 235 / 129
     - 290 (21 MHz) / 133 (28 MHz)
   * - typ, 10 pF
     - 173 / 88
     - 172 / 88
     - 261 / 117
     - 216 / 126
     - 287 (18 MHz) / 132 (24 MHz)
   * - slow_cold, 8 pF
     - 185 / 93
     - 185 / 93
     - 298 / 130
     - 235 / 131
     - 321 (18 MHz) / 143 (21 MHz)
   * - slow_cold, 10 pF
     - 185 / 93
     - 185 / 93
     - 299 / 130
     - 215 / 128
     - 318 (15 MHz) / 143 (21 MHz)
   * - slow_hot, 8 pF
     - 218 / 101
     - 217 / 101
     - 390 / 151
     - 231 / 133
     - 403 (13 MHz) / 164 (18 MHz)
   * - slow_hot, 10 pF
     - 218 / 101
     - 217 / 101
     - 390 / 152
     - 210 / 129
     - 398 (13 MHz) / 164 (18 MHz)
   * - fast_cold, 8 pF
     - 151 / 81
     - 150 / 81
     - 217 / 104
     - 227 / 123
     - 255 (24 MHz) / 123 (39 MHz)
   * - fast_cold, 10 pF
     - 151 / 81
     - 150 / 81
     - 218 / 104
     - 211 / 122
     - 252 (21 MHz) / 123 (33 MHz)
   * - fast_hot, 8 pF
     - 160 / 84
     - 159 / 83
     - 236 / 108
     - 235 / 126
     - 274 (21 MHz) / 128 (33 MHz)
   * - fast_hot, 10 pF
     - 160 / 84
     - 159 / 83
     - 237 / 109
     - 217 / 124
     - 271 (21 MHz) / 127 (28 MHz)

The model's IIP3 with the 2w term nulled, before and after (dBm, spread in
dB):

.. list-table::
   :header-rows: 1

   * - Corner, port
     - 900 kHz
     - 45 MHz
     - Spread
   * - typ, 8 pF
     - +3.98 / +3.44
     - +2.46 / +2.59
     - 1.52 / 0.85
   * - typ, 10 pF
     - +3.98 / +3.44
     - +2.29 / +2.48
     - 1.69 / 0.96
   * - slow_cold, 8 pF
     - +4.67 / +3.95
     - +2.69 / +3.03
     - 1.98 / 0.92
   * - slow_cold, 10 pF
     - +4.66 / +3.95
     - +2.55 / +2.92
     - 2.11 / 1.02
   * - slow_hot, 8 pF
     - +12.77 / +9.43
     - +6.67 / +8.52
     - 6.10 / 0.90
   * - slow_hot, 10 pF
     - +12.78 / +9.42
     - +6.47 / +8.25
     - 6.31 / 1.18
   * - fast_cold, 8 pF
     - -0.87 / -1.04
     - -2.06 / -2.01
     - 1.19 / 0.97
   * - fast_cold, 10 pF
     - -0.87 / -1.04
     - -2.19 / -2.12
     - 1.32 / 1.08
   * - fast_hot, 8 pF
     - +4.41 / +3.98
     - +3.16 / +3.14
     - 1.26 / 0.85
   * - fast_hot, 10 pF
     - +4.41 / +3.98
     - +2.96 / +3.01
     - 1.45 / 0.97

Note that the 900 kHz figure falls as the termination is lowered. A
resistive termination at the spacing cancels part of g3 through k(dw),
which the 2w network will do instead. With the base shorted at every
spacing from 100 kHz to 50 MHz (model only), the same figures read +7.11
and +5.95 dBm at slow_hot with the 10 pF port, so about 1.1 dB of the
remaining spread at every corner comes from the 45 MHz tones lying off the
input match, not from the termination. A fairer measure of what the loop
leaves to the 2w network is how far k(dw) moves over the band, as the
change of epsilon that it causes. Over 100 kHz to 45 MHz this was 0.27 g3 at
slow_hot before and is 0.07 g3 after, and it is at most 0.05 g3 at the other
corners (0.03 to 0.07 g3 before).

The transistors' two-tone with today's 2w termination, before and after
(iip3 bench, extracted lna_core):

.. list-table::
   :header-rows: 1

   * - Corner, port
     - IIP3 900 kHz (dBm)
     - IIP3 45 MHz (dBm)
     - Spread (dB)
   * - typ, 8 pF
     - -0.56 / -0.45
     - -1.42 / -1.34
     - 0.86 / 0.89
   * - typ, 10 pF
     - -0.31 / -0.21
     - -1.16 / -1.10
     - 0.85 / 0.89
   * - slow_cold, 8 pF
     - -2.11 / -2.02
     - -2.89 / -2.92
     - 0.78 / 0.89
   * - slow_cold, 10 pF
     - -1.84 / -1.74
     - -2.59 / -2.64
     - 0.75 / 0.90
   * - slow_hot, 8 pF
     - +1.16 / +2.07
     - +0.84 / +1.21
     - 0.32 / 0.86
   * - slow_hot, 10 pF
     - +1.40 / +2.32
     - +1.16 / +1.45
     - 0.24 / 0.87
   * - fast_cold, 8 pF
     - -3.05 / -3.07
     - -4.02 / -4.06
     - 0.97 / 0.99
   * - fast_cold, 10 pF
     - -2.88 / -2.91
     - -3.83 / -3.90
     - 0.95 / 0.98
   * - fast_hot, 8 pF
     - +1.69 / +1.63
     - +0.95 / +0.90
     - 0.74 / 0.73
   * - fast_hot, 10 pF
     - +1.86 / +1.79
     - +1.13 / +1.08
     - 0.73 / 0.71

With today's 2w termination the spread grows at slow_hot and slow_cold,
because the lower termination raises the 900 kHz figure more than the
45 MHz one, and it stays within 1 dB at every corner. The worst IIP3 moves
from -3.05 to -3.07 dBm (fast_cold, 8 pF). The spread with a clean 2w-only element in the
transistors was not run.

The loop before and after (loop bench, both modes, both ports). The
low-gain mode sets every phase margin, and it does not depend on the port:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Gain margin (dB)
     - High-gain crossover, 10 pF (MHz)
   * - typ
     - 64.9 / 65.0
     - 23.1 / 24.4
     - 44.8 / 59.6
   * - slow_cold
     - 65.9 / 66.1
     - 24.6 / 26.0
     - 35.1 / 46.3
   * - slow_hot
     - 69.3 / 67.8
     - 24.9 / 25.0
     - 14.3 / 30.3
   * - fast_cold
     - 62.3 / 62.7
     - 22.2 / 23.6
     - 55.6 / 72.1
   * - fast_hot
     - 63.9 / 64.4
     - 21.3 / 23.1
     - 50.8 / 68.1

The low-gain crossover rose from 34 to 83 MHz to 42 to 88 MHz. The other
rows that the change can move:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - NF, worst (slow_hot)
     - 2.85 dB
     - 2.70 dB
   * - Gain, worst (slow_hot)
     - 14.48 dB
     - 14.67 dB
   * - S11, worst (slow_hot)
     - -16.0 dB
     - -16.8 dB
   * - Low-gain S11, worst (slow_hot)
     - -7.22 dB
     - -7.24 dB
   * - Power at typ
     - 10.80 mW
     - 11.05 mW
   * - Power-down current, fast_hot
     - 3.82 uA
     - 3.09 uA
   * - Ic1 tracking, five corners
     - 0.988 to 0.999
     - 0.994 to 1.000
   * - Start-up, worst (slow_cold)
     - 0.71 us
     - 0.74 us
   * - Amplifier offset, slow_cold / slow_hot
     - 44 / 128 mV
     - 30 / 59 mV
   * - Irep cascode Vds, slow_cold / slow_hot
     - 0.26 / 0.14 V
     - 0.28 / 0.20 V
   * - Tail node, slow_cold
     - 0.177 V
     - 0.192 V
   * - Across M4, slow_cold
     - 0.194 V
     - 0.195 V

In the job bench at the five corners the mode switch settles within 0.10 us
and the low-gain gain reads -6.1 to -6.7 dB. The low-gain two-tone reads
+27.5 dBm at slow_hot and +36.4 dBm at fast_hot.

Over the 20 typical mismatch samples of the power bench Ic1 tracking spans
0.938 to 1.057 (sigma 3.0%) after the change, against 0.938 to 1.054 (sigma
3.0%) before, and the power 10.68 to 11.46 mW. The collector peak with two
tones of -25 dBm reads 1.534 V at fast_cold (1.532 V before). The model
bench at the five corners (10 pF port) holds the model within 0.53 dB of
its own two-tone (fast_cold). That bench was not run before the change.

The ``cz_left_out`` patch was remade for the new Rx and Cz lines. Applied to
a copy, it drops the loop's phase margin to 19.3 deg at fast_cold (loop
bench, five corners, both ports), and ``irep_half_units`` still drops the
model's IIP3 to -4.68 dBm at slow_cold and -7.32 dBm at fast_cold (volterra
bench).

Every figure above comes from ``signoff sim signoff/zamterm.toml`` on the
extracted lna_core with the other blocks as schematics, with ``--samples 0``
unless stated: the volterra, loop, sparam, noise, power and startup benches
at the five corners (the loop bench with ``--at cport=8p,10p``), the job
and model benches at the five corners and the lgiip3 bench at slow_hot
and fast_hot after the change only, the iip3 bench
at the five corners and the stress bench at fast_cold and fast_hot, both
with ``--at cport=8p,10p``, and the power bench at typ with
``--samples 20``. The network runs and the model with the 2w term nulled
used the model bench's own functions from a scratch script that is not part
of the project. The whole sign-off run was not made.

With the second-harmonic network in place, the loop's share of the spread
at slow_hot was measured on the transistors with a clean element. The
``second`` bench's band element, which is clean at both spacings, held the
termination at 2w at 200 + j100 ohm (slow_hot, 10 pF port), and the
transistors read +4.04 dBm at 900 kHz and +3.65 dBm at 45 MHz, a spread of
0.39 dB, with IM3 at -78 and -79 dBc. The model read +5.10 and +4.28 dBm.
At 45 MHz spacing the element gives 2f1 and 2f2 180 + j110 and 220 + j88 ohm,
so a part of the 45 MHz figure comes from that slope. A second point at
500 + j100 ohm was refused, because the element was only 18.8 times the
base's own impedance at 812.5 MHz. Command: ``signoff sim
signoff/zamterm.toml second --corner slow_hot --at cport=10p --at band=1
--at r2w=200,500 --at x2w=100 -j 2 --samples 0``.

Second-harmonic termination
---------------------------

With the bias loop holding the base low at the difference frequency, IIP3
was set by the 2w term of equation 2 (the Aparin and Larson paper, section
3). The base saw Lg in series with the port at 1.76 GHz, about 2.8+j52 ohm,
near the worst point. The built network is a 0.75 pF MIM (Csh) from the base
to ground inside lna_core. It resonates Lg and the port above 1.84 GHz at
every corner, so the base sees a high inductive impedance at 2w (about
50+j240 ohm at fast_cold with the 8 pF port to 240+j530 ohm at the slow
corners with 10 pF, from .ac runs of the network with the gain units left
out). Lg, Cx and Le were chosen again around it, and the low-gain path was
retuned.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Now
   * - Lg (off-chip, Q 15)
     - 6.8 nH
     - 10 nH
   * - Le (off-chip, Q 15)
     - 1 nH
     - 1.3 nH
   * - Cx
     - 4.0 pF
     - 2.44 pF
   * - Csh, base to ground
     - none
     - 0.75 pF
   * - Low-gain emitter MIM
     - 4 x 9 pF
     - 4 x 6.9 pF
   * - Low-gain arm, rppd 20 um wide
     - 1.4 um, 22 ohm
     - 2.4 um, 35 ohm
   * - Replica ballast
     - 1.58 ohm
     - 1.91 ohm

The candidates were searched with the Volterra model before any two-tone
run. A scratch script took the model bench's stage parameters at each corner
and the network as a six-port (base, emit, coll, the port side of Lg, the
macro side of Lg and the Le pin) from .ac runs with the gain units, Lg and Le
left out, at both port capacitances. Each candidate's Lg, Le, Csh and Cx
were then added as admittances, and the model gave IIP3 at both spacings,
S11, gain and NF. With a flat termination at 2w, the model put the worst
corner near +2.5 dBm (slow_cold) once the base sees 400 ohm or more at any
phase, and IIP3 fell below today's figure only near a series resonance
(under about 100 ohm). A flat 2w termination does not split the two
spacings by more than about 2 dB at any corner. A resonance that falls
between the 45 MHz pair's products at 1.715 and 1.805 GHz does.

Model-only candidates that were dropped:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Candidate
     - Reason
   * - Csh with Lg kept at 6.8 nH
     - the match then needs Le of 1.5 to 3.5 nH, and the model's gain falls
       to 13 dB or less, with NF above 3 dB
   * - Lg 10 nH, Csh 1.0 pF, on the resonance at 1.76 GHz
     - typical IIP3 +5.8 dBm, but the spread reached 2.9 dB at fast_cold,
       and Lg +5% or Csh -10% moved it to 7 dB
   * - Lg 11 or 12 nH
     - the resonance moves into the 45 MHz products with the tolerances;
       the worst corner falls below today's
   * - Lg 9.1 nH, Le 1.4 nH
     - gain 14.2 dB worst in the model and NF 0.2 dB higher than with
       10 nH, for the same IIP3

Every transistor figure below is from ``signoff sim signoff/zamterm.toml``
with the extracted lna_core and the other blocks as schematics, the bus
resistors in place, ``--samples 0``. IIP3 is given as 900 kHz / 45 MHz in
dBm, for the 8 pF and the 10 pF port.

Attempt 1, Csh 0.85 pF, arm 22 ohm (failed)
'''''''''''''''''''''''''''''''''''''''''''''

The first cut put the resonance just above 1.76 GHz at the slow corners.
Runs: ``iip3 --at cport=8p,10p`` and ``sparam noise stress`` at the five
corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, 8 pF
     - IIP3, 10 pF
     - Spread (dB)
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - Low-gain S11 (dB)
     - Low-gain gain, sparam (dB)
   * - typ
     - +4.95 / +4.59
     - +6.23 / +5.97
     - 0.36
     - 15.75
     - 1.67
     - -28.8
     - -7.7
     - -5.7
   * - slow_cold
     - +2.13 / +1.61
     - +2.35 / +1.71
     - 0.64
     - 15.11
     - 1.60
     - -20.1
     - -6.5
     - -5.9
   * - slow_hot
     - +3.91 / +5.40
     - +4.06 / +6.21
     - 2.16
     - 14.88
     - 2.66
     - -19.0
     - -6.4
     - -6.1
   * - fast_cold
     - +0.93 / -0.18
     - +1.78 / +0.73
     - 1.11
     - 15.93
     - 1.10
     - -18.3
     - -7.6
     - -6.3
   * - fast_hot
     - +5.88 / +5.43
     - +6.83 / +6.00
     - 0.88
     - 15.78
     - 1.86
     - -19.2
     - -7.7
     - -6.4

The spread at slow_hot with the 10 pF port missed the 2 dB row. There the
900 kHz figure is held near +4 dBm by the difference-frequency term (the
loop's base termination is higher at 900 kHz than at 45 MHz), while the
45 MHz figure kept rising with the 2w null, because the 1.805 GHz product
sat on the resonance. Low-gain S11 at slow_hot was 0.4 dB inside its row,
because Csh and the larger Lg make the base in low gain more capacitive
and the input more inductive.

Attempt 2, the low-gain arm
'''''''''''''''''''''''''''

The low-gain arm and emitter MIM were swept with the sparam bench at typ,
slow_hot, slow_cold and fast_cold on Attempt 1's core. The arm values are
the rppd's own resistance at typ from an operating point. The worst
low-gain S11 and gain (sparam) were:

.. list-table::
   :header-rows: 1

   * - Emitter MIM, arm
     - Low-gain S11 (dB)
     - Low-gain gain (dB)
   * - 4 x 6.9 pF, 22 ohm
     - -6.4
     - -5.7 to -6.3
   * - 4 x 5.4 pF, 22 ohm
     - -5.7
     - -6.9 to -7.5
   * - 4 x 8.2 pF, 22 ohm
     - -6.1
     - -5.3 to -5.9
   * - 4 x 9.6 pF, 22 ohm
     - -5.8
     - -5.1 to -5.8
   * - 4 x 6.9 pF, 28 ohm
     - -6.7
     - -6.1 to -6.7
   * - 4 x 6.9 pF, 35 ohm (built)
     - -7.0
     - -6.4 to -7.0
   * - 4 x 7.6 pF, 35 ohm
     - -6.8
     - -6.1 to -6.7

The emitter MIM stays tuned to Le. Its rule is C = 36 pF nH / Le, not 36 pF
per nH, because it resonates Le: 27.7 pF for 1.3 nH. A larger arm
resistance trades low-gain gain for match. Leaving Csh out in low gain (a
test on the schematic only, with Csh opened) gave -8.3 dB at worst against
-6.9 dB with it, so a switch in series with Csh would buy about 1.4 dB, at
the cost of a device in the 2w path. It was not built.

Attempt 3, Csh 0.80 and 0.75 pF
'''''''''''''''''''''''''''''''

Moving the resonance up lowers the 45 MHz figure at slow_hot and every
figure at fast_cold. Two points were run on the transistors at each value,
with Csh changed in a copy of the extraction:

.. list-table::
   :header-rows: 1

   * - Csh
     - slow_hot, 10 pF, IIP3 and spread
     - fast_cold, 8 pF, IIP3
   * - 0.85 pF
     - +4.06 / +6.21, 2.16 dB
     - +0.93 / -0.18
   * - 0.80 pF
     - +4.00 / +5.90, 1.90 dB
     - +0.40 / -0.56
   * - 0.75 pF (built)
     - +3.90 / +5.50, 1.60 dB
     - -0.04 / -0.88

0.75 pF leaves 0.4 dB to the spread row at slow_hot and keeps the worst
IIP3 4 dB above -4 dBm.

Attempt 4, the built network
''''''''''''''''''''''''''''

Csh is 0.75 pF. With the 1.3 nH emitter coil the replica ballast is
1.88 ohm (3 x (0.48 ohm coil + 0.37 ohm emitter bus), less the 0.67 ohm
thermal trim), which brings Ic1 back to 0.988 to 0.998 of 24/8 times the
replica's current, where the 1.58 ohm ballast read 0.973 to 0.982. The
table gives the transistor figures at the five corners. Runs (folders under
``/tmp/network/final3``): ``iip3 --at cport=8p,10p``, ``sparam noise stress
loop power startup --at cport=8p,10p``, and ``job lgiip3 model volterra``
at the five corners, all with ``--samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, 8 pF
     - IIP3, 10 pF
     - Spread, 8 / 10 pF (dB)
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - Low-gain S11 (dB)
     - Low-gain gain, job (dB)
   * - typ
     - +3.48 / +3.49
     - +4.40 / +4.53
     - 0.01 / 0.14
     - 15.81
     - 1.64
     - -25.8
     - -8.9
     - -6.37
   * - slow_cold
     - +1.51 / +1.31
     - +1.97 / +1.78
     - 0.20 / 0.18
     - 15.18
     - 1.56
     - -21.3
     - -7.4
     - -6.59
   * - slow_hot
     - +3.61 / +4.59
     - +3.85 / +5.44
     - 0.98 / 1.59
     - 14.95
     - 2.61
     - -19.8
     - -7.3
     - -6.86
   * - fast_cold
     - +0.07 / -0.79
     - +0.74 / -0.05
     - 0.86 / 0.79
     - 15.97
     - 1.08
     - -16.8
     - -8.6
     - -6.89
   * - fast_hot
     - +4.92 / +4.35
     - +5.64 / +5.18
     - 0.57 / 0.46
     - 15.82
     - 1.83
     - -17.6
     - -8.8
     - -7.02

Over the same runs the collector peak is at most 1.547 V (fast_cold), the
loop phase margin at least 62.5 deg and its gain margin at least 21.4 dB
with both ports, start-up at most 0.71 us, power 10.78 mW at typ and the
power-down current at most 3.8 uA. Against the circuit before the network
(extracted core, bus resistors in), the worst IIP3 at 900 kHz rose from
-2.3 to +0.07 dBm and the typical one from +0.24 to +4.40 dBm (10 pF) and
from 0.00 to +3.48 dBm (8 pF). NF fell at every corner, because the smaller
Cx lowers the base-resistance and collector noise that Cx raised before.
The worst NF is 2.61 dB at slow_hot.

Once the 2w term is small, the difference-frequency term sets the spread at
the hot corners. At slow_hot the 45 MHz figure lies 1.0 dB (8 pF) and
1.6 dB (10 pF) above the 900 kHz one, because the loop holds the base
higher at 900 kHz than the port does at 45 MHz. A lower termination at
900 kHz at the hot corners would lift the 900 kHz figure there and close
that spread. Because the spread row is held with 0.4 dB to spare, a larger
Csh must not be used until that is done.

The low-gain two-tone (lgiip3) reads +25.6 dBm at worst (slow_hot), the
low-gain mode switch takes at most 0.16 us, and the advantage over the
10 kohm bias at typ is 7.85 dB (+4.40 against -3.45 dBm), from 5.04 dB
before.

The model bench misses its agreement row at slow_hot: the model gives
+5.93 dBm and its own two-tone +3.85 dBm, 2.08 dB apart against 2 dB. At the
other corners the error is 0.15 to 0.53 dB. Before the network the error at
slow_hot was 0.93 dB, when the 2w term swamped the rest. The model's IIP3 at
slow_hot is about 1 dB high at 45 MHz as well, and the extra 1 dB at 900 kHz
is a term that the model does not carry at the low spacing. A run with the
units' self-heating turned off (``selft=0`` in a copy of the extraction)
moved the transistors' slow_hot figures only to +4.01 / +5.43 dBm, so the
units' thermal memory is not that term. The agreement row stays open until
the model carries it or the loop lowers the 900 kHz termination at the hot
corners. It is listed in ``signoff/pending``.

A smaller Csh does not close the agreement gap. With 0.70 pF (a copy of the
extraction, Csh changed) the slow_hot figures were +3.72 / +5.04 dBm with
10 pF (spread 1.32 dB) and the model read +5.62 dBm, 1.90 dB apart, while
IIP3 at typ fell to +2.94 / +3.06 dBm (8 pF) and +3.74 / +3.99 dBm
(10 pF). That meets the row by 0.1 dB at the cost of about 0.5 dB of IIP3
at every corner, so 0.75 pF was kept.

Sensitivity
'''''''''''

Each run changes one part of the design of Attempt 4, on the network's own
branch before the reworked bias loop was merged (the table's baseline equals
Attempt 4's figures). Lg is changed with ``--at lg_coil``. Csh and the base
capacitance are changed in a copy of the extraction (the base-to-ground
wiring capacitance raised by 0.1 pF stands in for the top level's routes).
The corners already move every MIM by 10% together. The iip3 deck stepped
at 28.4 ps. IIP3 is 900 kHz / 45 MHz in dBm.

.. list-table::
   :header-rows: 1

   * - Change
     - typ, 8 pF
     - typ, 10 pF
     - fast_cold, 8 pF
   * - none
     - +3.48 / +3.49
     - +4.40 / +4.53
     - +0.07 / -0.79
   * - Lg 9.5 nH (-5%)
     - +2.65 / +2.72
     - +3.50 / +3.71
     - -0.57 / -1.35
   * - Lg 10.5 nH (+5%)
     - +4.35 / +4.30
     - +5.33 / +5.41
     - +0.76 / -0.19
   * - Csh 0.675 pF (-10%)
     - +2.70 / +2.83
     - +3.44 / +3.76
     -
   * - Csh 0.825 pF (+10%)
     - +4.43 / +4.26
     - +5.55 / +5.51
     -
   * - 0.1 pF more on the base
     - +4.80 / +4.55
     - +5.97 / +5.88
     -

IIP3 falls where the resonance moves up (Lg or Csh low) and rises where it
moves down, toward the band.

The table does not describe the landed circuit, and its row for 0.1 pF more
on the base does not reproduce there. The landed circuit carries the
reworked bias loop (Rd 40 ohm, the wider low-gain switch and input pair, Cbig
55 pF), which holds the base lower at 900 kHz. That raises the 900 kHz figure
and leaves the 45 MHz one to the 2w term, so the two spacings split once the
resonance moves toward the band. Both circuits were exported from the
project's history (commit 589deb7, which recorded this table, and commit
8400bd5, the last before the bond pads), given the same extracted core, and
run with ``signoff sim signoff/zamterm.toml iip3 --corner typ --samples 0
--at cport=10p`` (28.4 ps steps, the deck's only step then). The testbed
capacitor is a line ``Cpin base 0 0.1p`` in a copy of the testbed:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Change
     - IIP3 (dBm)
     - Spread (dB)
   * - before the loop rework
     - none
     - +4.40 / +4.53
     - 0.14
   * - before the loop rework
     - wiring capacitance from base to ground +0.1 pF in the extraction
     - +5.97 / +5.88
     - 0.08
   * - landed, before the pads
     - none
     - +4.72 / +3.88
     - 0.84
   * - landed, before the pads
     - wiring capacitance from base to ground +0.1 pF in the extraction
     - +6.73 / +5.04
     - 1.69
   * - landed, before the pads
     - 0.1 pF from the macro's base pin to ground in the testbed
     - +6.73 / +5.04
     - 1.69

The extraction edit and the testbed capacitor agree to the last digit, so
the method of the row was sound and the circuit under it had changed. The
other rows of the table carry the same caveat. The base capacitance that
the pads bring is now in every bench, and its range is treated in the note
on the second-harmonic network with the base pad.

Bench time and convergence
''''''''''''''''''''''''''

The iip3 bench at typ with the 10 pF port took 111 s with the network and
113 s on the circuit before it, run side by side on the same machine, so the
network adds no simulation time. Its windows change by at most 0.02 dB.
That baseline run read -0.31 / -1.16 dBm, the figure with the bus resistors
in.

With the ballast strips at 2.08 um, the transient operating point of the
iip3 and stress decks failed at typ (timestep too small), in both port
runs. The decks select KLU. The same netlist converged at once with Sparse
1.3, and with KLU at 1.9, 2.0, 2.04, 2.12 and 2.2 um, and the 2.08 um value
failed in either device order of the extraction, so the failure is a KLU
solution path, not the circuit. The strips are 2.04 um.

Second-harmonic test element
----------------------------

The ``second`` bench moves the base's termination at 2w alone and runs the
transistor two-tone and the model at the same point. You give the point as
``--at r2w=OHM --at x2w=OHM`` (the whole termination at f1 + f2, the base's
own branch to ground in parallel with the element), the element as
``--at band=0`` or ``band=1`` and the port as ``--at cport``. A shunt element
from the base to ground holds a lossless trap (Lt in parallel with Ct,
resonant at 880 MHz) in series with Cs, Ls and R, all ideal and in the bench
deck alone. The bench first measures the base's own branch with the gain
units left out, as the model bench does, then sizes the element for the
target at f1 + f2, prints its impedance against the base's own at every
mixing frequency, and refuses the run where it is less than 20 times the
base's anywhere but 2f1, f1 + f2 and 2f2. It then measures the terminations
again with the element in, runs the model on that network (the element's own
Z(f) over 1680 to 1840 MHz) and on a flat termination from 1.6 to 1.9 GHz,
and runs the two-tone.

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Element
     - Values
     - Where it is clean
   * - band=0
     - Lt 2 nH, Cs from the target (1.2 to 2.1 pF), Ls only where the
       target needs it
     - 900 kHz pair only. At typ with the 10 pF port the smallest ratio is
       about 50 (at 878.4 MHz). It is 9.7 at 45 MHz and about 1 at 812.5 MHz, so
       the 45 MHz pair is refused.
   * - band=1
     - Lt 50 nH, Cs 0.4 pF, Ls about 32 nH
     - Both pairs. The 45 MHz pair's smallest ratios are 37 to 42 at
       45 MHz and 27 to 32 at 812.5 and 947.5 MHz. Its reactance rises by about 45 ohm from 1715
       to 1805 MHz, because a lossless element that blocks 45 MHz and the
       band and still sets 2w must store much energy (Foster's reactance
       theorem), so at 45 MHz spacing the 2f1 and 2f2 products see other
       terminations than f1 + f2. The bench prints all three, and the model
       takes the element's own Z(f).

A shunt element can only add conductance. At 1.76 GHz the base's own branch
(Lg in series with the port) is 3.5 + j54 ohm at typ with the 10 pF port,
1.195 mS, and 3.5 + j48.5 ohm at fast_cold with the 8 pF port, 1.49 mS, so
the element reaches only the inside of a circle through 0 and 837 ohm (typ)
or 671 ohm (fast_cold). The bench refuses a target below the base's own
conductance, and takes one within 1% below it onto the rim with a lossless
element, as the review's test branch was.

Negative resistance in the test element
---------------------------------------

The first element reached targets outside the circle with a negative series
resistor. At 25 + j400 and 200 + j400 ohm (typ, 10 pF port; -4.1 and
-0.73 ohm) the two-tone stopped at 1.35 ns with "timestep too small". Above
the trap's resonance the element becomes the bare resistor, and a negative
resistor across the base capacitance grows within picoseconds. The next
element drew the missing conductance from a current source fed through an
ideal band-pass at 1.76 GHz (Q 5.9) on a voltage-controlled copy of the
base. Its seven points read 3.4 to 5.5 dB below the model at typ, the same
at 550 + j400 ohm where the source was only -5.7 uS, and that led to the
step finding below. Since no passive network at the base reaches outside
the circle either, the element is now passive and such targets are refused.

Two-tone step near the 2w null
------------------------------

At 550 + j400 ohm (typ, 10 pF port) the same element was run four ways:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Run
     - IIP3 low / high side
     - IM3
   * - Passive element, 28.4 ps fixed steps
     - +9.19 / +9.31 dBm
     - -88 dBc
   * - The same with a decoupled band-pass branch (zero gain), 28.4 ps
     - +3.34 / +3.65 dBm
     - -77 dBc
   * - Passive element, reltol 1e-5 (variable steps, median 16 ps)
     - +0.95 / +1.16 dBm
     - -72 dBc
   * - Passive element or zero-gain branch, 14.2 ps fixed steps
     - +8.75 / +8.90 dBm
     - -87 dBc

The model reads +8.78 dBm. A branch that cannot act on the circuit moved
IIP3 by 6 dB at 28.4 ps, so the iip3 bench's step does not resolve an IM3
near -85 dBc in this circuit, and tighter tolerances with free step control
are worse, not better. At 14.2 ps both forms agree within 0.01 dB and with
the model within 0.1 dB. The ``second`` bench runs its two-tone at 14.2 ps,
at about 2.6 minutes a point on one core (1.3 minutes at 28.4 ps). The
floor of the nonlinear circuit at 14.2 ps was not measured beyond this pair.

Map of IIP3 over the termination at 2w
--------------------------------------

``make model`` ran the ``second`` bench at 28 points (extracted lna_core,
other blocks schematic), and ``doc/model_second.csv`` lists every point with
the model beside it. Figures are the lower IM3 side at 900 kHz spacing, with
the termination as measured at f1 + f2; the model reads within 0.1 dB of
each figure below unless stated.

.. list-table:: Transistors at typ, 10 pF port (IIP3 in dBm)
   :header-rows: 1
   :widths: 25 25 25 25

   * - R at 2w
     - X = -100 ohm
     - X = +100 ohm
     - X = +300 ohm
   * - 100 ohm
     - +3.84
     - +3.65
     - refused (1.0 mS)
   * - 300 ohm
     - +6.33
     - +6.39
     - +7.35
   * - 500 ohm
     - +7.76
     - +7.84
     - +8.29
   * - 700 ohm
     - +8.68
     - +8.76
     - +9.02

At typ there is no null inside the region that a shunt element reaches. IIP3
rises with the magnitude of Z at 2w, as the model's map does, and the model's own optimum
lies at a negative resistance (about -1600 + j260 ohm). Inside the circle the
best points lie on its rim toward 837 ohm, where the model reads about
+9.5 dBm. The +2 dBm contour encloses only terminations within about 100 ohm
of the origin, so a network that holds 100 ohm or more at 2w clears the
stretch row at typ by 1.6 dB or more. The +8 dBm contour runs near R = 550
ohm at X = 0 and reaches the rim at about 450 + j350 ohm. The typ points with
the 8 pF port read +4.60 (150 - j100), +5.57 (150 + j200), +7.47 (450 -
j100) and +7.79 dBm (450 + j200), within 0.1 dB of the model. IM3 at the
typ points lies from -77 to -88 dBc at -35 dBm tones, so none rests on a
figure below -120 dBc.

At 45 MHz spacing the band element's reactance slope puts the 2f1 and 2f2
products far from the f1 + f2 termination (at typ with the 10 pF port and a
500 + j100 ohm target, 36 + j141 ohm at 1715 MHz and 19 - j76 ohm at
1805 MHz), so the 45 MHz figures are low: +0.68 dBm at that point and
+1.65 dBm at 200 + j100 ohm, against +8.46 and +4.87 dBm that the model
gives for a flat termination. The model takes the element's own Z(f) and
follows the transistors within 0.32 to 0.47 dB at all eight 45 MHz points
(typ and fast_cold, both ports), on both IM3 sides. A network for the
spread row must therefore hold 2w flat over 1715 to 1805 MHz, which a high
termination built from a resonance does not.

At fast_cold the model does not hold along the map. Its map has a null
near 350 + j0 ohm (8 pF port) inside the reachable circle, but the
transistors read +4.56 dBm at 450 - j100 ohm (model +9.54 dBm), +4.40 and
+4.49 dBm near 490 + j125 ohm (model +7.9 and +8.0 dBm), and +6.5 to
+6.7 dBm near 200 + j100 ohm, where the model reads 1.5 to 1.9 dB less.
The 4.98 dB at 450 - j100 ohm is the worst disagreement of the sweep. IM3
lies at -79 to -83 dBc there. Three fast_cold points failed: KLU lost the
operating point of the two-tone deck ("timestep too small" in the OP), and
the bench now solves that deck with Sparse, which finds it.

Two more fast_cold points (8 pF port), run after ``make model`` with the
Sparse deck, sit at the model's null: 350 + j0 ohm reads +6.10 dBm on the
transistors against +16.75 dBm in the model (IM3 -82 dBc), and 450 + j0 ohm
reads +4.86 against +11.07 dBm. The 10.65 dB at 350 + j0 ohm is now the
worst disagreement of the sweep. The 450 - j100 ohm point rerun at 7.1 ps
read +4.90 / +4.64 dBm against +4.85 / +4.56 dBm at 14.2 ps, so the
fast_cold figures are settled in step and the error is the model's. At
fast_cold the transistors peak near 200 to 350 ohm at about +6 to +7 dBm,
1 to 3 dB above the circuit's own termination region and far below the
model's null. Near the null the model's epsilon is small and the terms it
leaves out (the base-collector and base-emitter junction charge, higher
orders) set IIP3, so the model can guide the choice of a 2w network only at
typ and must not be used for its worst-corner figure.

``make model`` was run again on the circuit with the network, with the
model bench at ``-j 2`` (``make model MODEL_RUNS=...``, the command named
in the first line of each CSV file), in 58 minutes on two cores. Its model
bench, termination and spacing records are committed. Its ``second`` points
are not, and ``doc/model_second*`` stay the map of the circuit before the
network. With Csh in place the base's own termination at 2w is already high,
and the lossless test element in parallel with it forms a resonance that
does not settle within the two-tone's windows. Eleven of the 28 points
failed the 0.3 dB window check (0.37 to 9.06 dB, the larger the target's
magnitude the worse), and three band-element points were refused at
812.5 MHz (19.2 to 19.9 times the base's own impedance). The map on the
built circuit would need a damped element or longer windows. The target
failed, as it must when a point fails.

The model bench now reads the port capacitance from ``SIGNOFF_CPORT`` (the
decks' 10 pF when it is unset, a failure when it cannot be read).
``signoff sim signoff/zamterm.toml volterra --corner fast_cold --at
cport=8p,10p`` gave -3.58 dBm with the 8 pF port and -3.39 dBm with the
10 pF port.

Second-harmonic network with the base pad
-----------------------------------------

The base pin reaches the board through a bond pad: the kit's diodevdd_2kv
and diodevss_2kv pair, about 25 fF each at the base's bias, and the
capacitance ``cbase`` of the application circuit, which holds the pad's
30 fF of metal and the top's base wiring and must be met from 20 to 140 fF.
At 2w this capacitance adds to Csh, so the resonance with Lg and the port
moves down toward the 45 MHz pair's products at 1715 and 1805 MHz. With Csh
at 0.75 pF the upper end of the range split the two spacings at typ:

.. list-table::
   :header-rows: 1

   * - Csh 0.75 pF, cbase 140 fF, 10 pF port
     - IIP3 (dBm)
     - Spread (dB)
   * - typ
     - +8.47 / +5.61
     - 2.86
   * - slow_hot
     - +5.97 / +5.77
     - 0.20

Command: ``signoff sim CONFIG iip3 --corner typ,slow_hot --samples 0 --at
cport=10p --at cbase=140f --at tstep=14.2p``, where CONFIG is a copy of
``signoff/zamterm.toml`` outside the project that names a copy of the
extraction and the schematic. Every run of this note that changes Csh uses
such a copy with Csh edited in both, and the final figures use the project's
own configuration after ``make extract``. Every transistor figure of this
note is from ``signoff sim`` with the extracted lna_core, the other blocks
as schematics, the bus estimates in place and ``--samples 0``. IIP3 is
900 kHz / 45 MHz in dBm.

Csh is now 0.65 pF. The pad range is shunt capacitance at the base like Csh
itself, so the choice is where to put the 120 fF window: its upper end
splits the spacings at typ and fast_cold, and its lower end sets the worst
IIP3 (fast_cold, 8 pF port) and the stretch row at typ with the 8 pF port.

Model search
''''''''''''

The candidates were first searched with the Volterra model. A scratch
script ran the model bench's own network runs (gain units left out) with
Csh left out as well, at the five corners, both ports and both ends of
cbase, 20 networks in all. The model bench itself does not pass cbase to its
decks, so the script set it in the network deck. Each candidate was added
at the base as the admittance of the kit's own devices at that corner (an
.ac run of the cap_cmim and rppd), and the model bench's stage at each
corner gave IIP3 at both spacings and NF. The figures are the worst over the
20 cases.

.. list-table::
   :header-rows: 1

   * - Csh alone
     - Worst IIP3
     - Worst IIP3 at typ
     - Worst spread (dB)
     - Worst NF (dB)
   * - 0.50 pF
     - -1.95
     - +1.64
     - 0.55
     - 2.22
   * - 0.55 pF
     - -1.78
     - +1.90
     - 0.68
     - 2.24
   * - 0.60 pF
     - -1.59
     - +2.19
     - 0.89
     - 2.26
   * - 0.65 pF
     - -1.36
     - +2.53
     - 1.27
     - 2.28
   * - 0.70 pF
     - -1.10
     - +2.91
     - 1.73
     - 2.30
   * - 0.75 pF
     - -0.79
     - +3.36
     - 2.33
     - 2.33

The worst IIP3 lies at fast_cold with the 8 pF port and 20 fF in every row,
and from 0.65 pF up the worst spread lies at typ with the 10 pF port and
140 fF.

A series rppd de-Qs the resonance and holds the termination flatter over
1715 to 1805 MHz, as the review expected, but it also puts conductance
across the base at 880 MHz. A series R-C branch has at most four times the
conductance at 2w that it has at 880 MHz, so every gain at 2w costs NF.
MIM from the base, rppd from the MIM to ground:

.. list-table::
   :header-rows: 1

   * - MIM, rppd
     - Worst IIP3
     - Worst IIP3 at typ
     - Worst spread (dB)
     - Worst NF (dB)
   * - 0.65 pF, 10 ohm
     - -1.19
     - +2.62
     - 1.26
     - 2.37
   * - 0.70 pF, 15 ohm
     - -0.81
     - +2.98
     - 1.65
     - 2.44
   * - 0.75 pF, 30 ohm
     - -0.39
     - +3.08
     - 1.76
     - 2.64
   * - 0.75 pF, 45 ohm
     - -0.50
     - +2.43
     - 1.15
     - 2.79
   * - 0.85 pF, 45 ohm
     - -0.60
     - +2.36
     - 1.12
     - 2.94
   * - 1.0 pF, 70 ohm
     - -0.72
     - +1.75
     - 0.95
     - 3.42
   * - 1.2 pF, 100 ohm
     - -0.64
     - +1.71
     - 0.67
     - 3.88

The de-Q'd branches gain 0.5 to 1 dB of worst IIP3 over a plain MIM of the
same spread, for 0.3 to 0.7 dB of NF. The transistors' NF has read about
0.3 dB above the model's at slow_hot, and the worst NF with the pads is
2.44 dB (below), so every branch that helps would leave the 3.0 dB row with
no room or miss it. No resistor was kept. The ``second`` bench was not used
for this choice: with Csh in place its lossless test element does not settle
in the two-tone's windows (note above), and the candidates here are real
networks whose own Z(f) the model takes directly.

Attempt 5, Csh 0.60 and 0.65 pF on the transistors
''''''''''''''''''''''''''''''''''''''''''''''''''

Three points bound the choice: typ with the 10 pF port and 140 fF for the
spread, typ with the 8 pF port and 20 fF for the stretch row, and fast_cold
with the 8 pF port and 20 fF for the worst IIP3. Runs: ``iip3 --corner
CORNER --at cport=PORT --at cbase=CBASE --at tstep=14.2p`` with Csh edited in
a copy of the extraction and schematic.

.. list-table::
   :header-rows: 1

   * - Csh
     - typ, 10 pF, 140 fF
     - typ, 8 pF, 20 fF
     - fast_cold, 8 pF, 20 fF
   * - 0.60 pF
     - +5.17 / +4.18, 0.99 dB
     - +2.66 / +2.24
     - -0.69 / -1.53
   * - 0.65 pF
     - +6.15 / +4.75, 1.40 dB
     - +3.15 / +2.57
     - -0.38 / -1.31
   * - 0.75 pF
     - +8.47 / +5.61, 2.86 dB
     -
     -

The model followed the transistors within 0.45 dB at these points, and it
put the spread 0.1 dB (0.65 pF) to 0.5 dB (0.75 pF) under theirs at typ
with 140 fF. 0.65 pF leaves 0.6 dB to the spread row and 1.15 dB to the
stretch row. 0.60 pF would trade 0.2 to 0.3 dB of the worst IIP3 and half
of the stretch margin for 0.4 dB more spread margin.

Attempt 6, the built network
''''''''''''''''''''''''''''

Csh is 0.65 pF (20.76 um square), drawn in ``layout/lna_core.py`` in the
place of the 0.75 pF MIM, and the extraction's wiring from the base to
ground is unchanged (47.3 fF). Runs, with the project's configuration after
``make extract``: ``iip3 --corner CORNER --at cport=PORT --at cbase=CBASE
--at tstep=14.2p`` at the five corners, both ports and both ends, one run
each; ``sparam --at cport=8p,10p --at cbase=20f,140f``, ``noise --at
cbase=20f,140f`` and ``job --at cbase=20f,140f`` at the five corners; all
with ``--samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner, cbase
     - IIP3, 8 pF
     - IIP3, 10 pF
     - Spread, 8 / 10 pF (dB)
   * - typ, 20 fF
     - +3.15 / +2.57
     - +4.05 / +3.49
     - 0.58 / 0.57
   * - typ, 140 fF
     - +4.75 / +3.58
     - +6.15 / +4.75
     - 1.17 / 1.40
   * - slow_cold, 20 fF
     - +1.43 / +0.99
     - +2.03 / +1.47
     - 0.44 / 0.57
   * - slow_cold, 140 fF
     - +2.25 / +1.31
     - +2.70 / +1.44
     - 0.93 / 1.25
   * - slow_hot, 20 fF
     - +4.94 / +4.79
     - +5.39 / +5.43
     - 0.14 / 0.04
   * - slow_hot, 140 fF
     - +5.54 / +5.45
     - +5.89 / +5.92
     - 0.10 / 0.03
   * - fast_cold, 20 fF
     - -0.38 / -1.31
     - +0.23 / -0.59
     - 0.93 / 0.82
   * - fast_cold, 140 fF
     - +0.75 / -0.53
     - +1.61 / +0.40
     - 1.28 / 1.21
   * - fast_hot, 20 fF
     - +4.51 / +4.04
     - +5.19 / +4.87
     - 0.47 / 0.33
   * - fast_hot, 140 fF
     - +5.76 / +4.90
     - +6.79 / +5.99
     - 0.87 / 0.80

Every two-tone IM3 lies 62 dB or more above the floor that the bench prints
beside it. The sparam bench reads the same with both ports, so its figures
are given once.

.. list-table::
   :header-rows: 1

   * - Corner, cbase
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - Low-gain S11 (dB)
     - Low-gain gain, sparam / job (dB)
   * - typ, 20 fF
     - 15.90
     - 1.49
     - -24.5
     - -8.98
     - -6.37 / -6.36
   * - typ, 140 fF
     - 15.89
     - 1.52
     - -29.0
     - -8.59
     - -6.44 / -6.43
   * - slow_cold, 20 fF
     - 15.25
     - 1.42
     - -22.7
     - -7.54
     - -6.54 / -6.59
   * - slow_cold, 140 fF
     - 15.22
     - 1.46
     - -22.2
     - -7.19
     - -6.63 / -6.69
   * - slow_hot, 20 fF
     - 15.10
     - 2.39
     - -21.2
     - -7.41
     - -6.82 / -6.88
   * - slow_hot, 140 fF
     - 15.08
     - 2.44
     - -21.1
     - -7.07
     - -6.91 / -6.98
   * - fast_cold, 20 fF
     - 16.07
     - 0.98
     - -15.8
     - -8.66
     - -6.94 / -6.86
   * - fast_cold, 140 fF
     - 16.08
     - 0.99
     - -17.2
     - -8.50
     - -6.98 / -6.91
   * - fast_hot, 20 fF
     - 15.94
     - 1.66
     - -16.4
     - -8.86
     - -7.05 / -6.99
   * - fast_hot, 140 fF
     - 15.94
     - 1.69
     - -18.0
     - -8.66
     - -7.10 / -7.04

Every row holds at every corner, both ports and both ends of the range. The
worst IIP3 is -0.38 / -1.31 dBm (fast_cold, 8 pF, 20 fF), the worst spread
1.40 dB (typ, 10 pF, 140 fF), the lowest typical 900 kHz figure +3.15 dBm
(8 pF, 20 fF) against the +2 dBm stretch row, the worst NF 2.44 dB
(slow_hot, 140 fF), the worst S11 -15.8 dB, the worst low-gain S11 -7.07 dB
(slow_hot, 140 fF) and the low-gain gain -6.36 to -7.10 dB. The aims gate
nothing. The +8 dBm aim at typ is missed by 4.85 dB (8 pF, 20 fF) and the
0 dBm aim at every corner by 0.38 dB (fast_cold, 8 pF, 20 fF). At slow_hot
the two spacings lie within 0.15 dB at both ends.

The model bench (its own two-tone at 28.4 ps, 10 pF port, cbase at the
application circuit's 80 fF, which the bench does not change) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dBm)
     - Transistors (dBm)
     - Error (dB)
   * - typ
     - +4.85
     - +5.32
     - 0.47
   * - slow_cold
     - +2.21
     - +2.57
     - 0.36
   * - slow_hot
     - +7.34
     - +5.80
     - 1.55
   * - fast_cold
     - +0.63
     - +1.02
     - 0.39
   * - fast_hot
     - +5.55
     - +6.13
     - 0.58

Commands: ``model --corner CORNER`` at the five corners. The agreement row
(2 dB) holds at every corner, and slow_hot, which missed it by 0.08 dB in
Attempt 4, is now 1.55 dB.

The whole range of 20 to 140 fF holds. Its limits lie outside it, and the
following are estimates from the runs above, not runs at those values. Csh
and the pin's capacitance are both shunt capacitance at the base, so 0.1 pF
of Csh moves the figures as 0.1 pF of ``cbase`` does, apart from the MIM's
own corner spread. At typ with the 10 pF port the spread is 1.40 dB at
140 fF with 0.65 pF and 2.86 dB with 0.75 pF. On a straight line between
the two it reaches the 2 dB row near 180 fF, and sooner if it rises faster
toward the resonance, so the upper end has about 40 fF to spare. At typ with
the 8 pF port the 900 kHz figure at 20 fF is +3.15 dBm with 0.65 pF and
+2.66 dBm with 0.60 pF, about 1 dB for 0.1 pF, so the lower end has about
0.1 pF to spare against the stretch row.

The step was checked at the two points that bound the choice, with ``iip3
--corner CORNER --at cport=PORT --at cbase=CBASE --at tstep=7.1p``:

.. list-table::
   :header-rows: 1

   * - Point
     - 14.2 ps
     - 7.1 ps
     - Change (dB)
   * - fast_cold, 8 pF, 20 fF
     - -0.38 / -1.31, 0.93 dB
     - -0.43 / -1.35, 0.92 dB
     - 0.05 / 0.04
   * - typ, 10 pF, 140 fF
     - +6.15 / +4.75, 1.40 dB
     - +5.97 / +4.63, 1.34 dB
     - 0.18 / 0.12

The worst IIP3 stands at 14.2 ps. At typ with 140 fF, nearest the
resonance, 14.2 ps still moves IIP3 by more than 0.1 dB, so the 7.1 ps
figures are the ones that stand there. The trapezoidal error falls as the
square of the step, so 3.55 ps would move them by about 0.05 dB. The other
points at 140 fF with the resonance near 2w (typ with the 8 pF port,
fast_cold and fast_hot) have not been run at 7.1 ps, and their 14.2 ps
figures may read up to about 0.2 dB high. Their spread is 1.28 dB or less,
and the step lowered the spread at typ, so no row depends on them.

With the extrapolating iip3 bench on the built circuit, both ends of the
range read as below (run E of the README, ``signoff sim
signoff/zamterm.toml iip3 --corner typ,slow_cold,slow_hot,fast_cold,fast_hot
--at cport=8p,10p --at cbase=20f,140f -j 4 --samples 0``). Every IM3 lies at
least 43 dB above its floor.

.. list-table:: IIP3 at 900 kHz / 45 MHz (dBm) and spread (dB), extrapolated to zero step
   :header-rows: 1

   * - Corner, cbase
     - 8 pF
     - 10 pF
   * - typ, 20 fF
     - +3.10 / +2.54 / 0.56
     - +4.00 / +3.47 / 0.53
   * - typ, 140 fF
     - +4.66 / +3.54 / 1.12
     - +6.05 / +4.72 / 1.33
   * - slow_cold, 20 fF
     - +1.41 / +0.97 / 0.44
     - +2.02 / +1.45 / 0.57
   * - slow_cold, 140 fF
     - +2.23 / +1.31 / 0.91
     - +2.70 / +1.46 / 1.24
   * - slow_hot, 20 fF
     - +4.95 / +4.77 / 0.17
     - +5.41 / +5.41 / 0.00
   * - slow_hot, 140 fF
     - +5.56 / +5.43 / 0.13
     - +5.92 / +5.90 / 0.02
   * - fast_cold, 20 fF
     - -0.42 / -1.35 / 0.92
     - +0.18 / -0.64 / 0.81
   * - fast_cold, 140 fF
     - +0.67 / -0.58 / 1.26
     - +1.53 / +0.34 / 1.18
   * - fast_hot, 20 fF
     - +4.49 / +4.02 / 0.47
     - +5.17 / +4.84 / 0.33
   * - fast_hot, 140 fF
     - +5.72 / +4.86 / 0.86
     - +6.74 / +5.94 / 0.80

Every row holds at both ends. The lowest IIP3 is -0.42 dBm (fast_cold,
8 pF, 20 fF), the largest spread 1.33 dB (typ, 10 pF, 140 fF) and the
lowest typical figure +3.10 dBm (8 pF, 20 fF), against the +2 dBm stretch
row.

The sparam, noise and job benches at both ends and every corner (``signoff
sim signoff/zamterm.toml sparam job noise --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot --at cbase=20f,140f -j 4
--samples 0``) read a worst gain of 15.08 dB and NF of 2.44 dB (slow_hot,
140 fF), a worst S11 of -15.8 dB (fast_cold, 20 fF), a worst low-gain S11
of -7.07 dB (slow_hot, 140 fF) and a low-gain gain from -6.36 to -7.10 dB.
The loop, power, startup and stress benches were run at both ends with the
0.75 pF Csh, and no figure moved by more than 0.1 deg, 0.01 mW or 1 mV
between the ends.

Step error of the two-tone benches
----------------------------------

Design review row E1 found that the iip3 deck's IIP3 moved by 0.3 dB from
28.4 ps to 14.2 ps near the 2w resonance. The trapezoidal rule responds at
a frequency f as the circuit would at about f (1 + (2 pi f h)^2 / 12). With
28.4 ps that is 0.8% at 1.76 GHz, and the 2w network's resonance near
1.84 GHz turns a fraction of a percent into tenths of a decibel. The error is
periodic, so the half-bin floors cannot see it, and it falls as the square
of the step.

Single runs at fixed steps, with ``reltol=1e-7 trtol=7000`` in the deck, on
the circuit with the pads and the 0.75 pF Csh (extracted core), made with
``signoff sim signoff/zamterm.toml iip3 --corner typ --at cport=8p,10p
--at tstep=14.2p,7.1p,3.55p -j 3 --samples 0 --out DIR`` and the same at
fast_cold with the 8 pF port. The 28.4 ps column (typ, 8 pF) is a copy of
the 14.2 ps run's deck with the step and ``trtol=70000`` changed, run with
``ngspice -b``.

.. list-table:: IIP3 at 900 kHz / 45 MHz (dBm) and spread (dB)
   :header-rows: 1

   * - Corner, port
     - 28.4 ps
     - 14.2 ps
     - 7.1 ps
     - 3.55 ps
     - 14.2 less 3.55 ps
   * - typ, 8 pF
     - +5.879 / +4.245 / 1.635
     - +5.498 / +4.031 / 1.467
     - +5.406 / +3.977 / 1.429
     - +5.380 / +3.963 / 1.417
     - +0.117 / +0.068 / +0.050
   * - typ, 10 pF
     -
     - +7.123 / +5.326 / 1.797
     - +7.019 / +5.267 / 1.752
     - +6.988 / +5.251 / 1.737
     - +0.135 / +0.075 / +0.060
   * - fast_cold, 8 pF
     -
     - +1.144 / -0.265 / 1.409
     - +1.082 / -0.311 / 1.392
     - +1.067 / -0.321 / 1.388
     - +0.077 / +0.056 / +0.021

Each halving of the step cuts the change by 3.6 to 4.2, the square law. So
14.2 ps alone leaves the 900 kHz figure 0.12 to 0.14 dB high at typ, against
the 0.1 dB rule, and 7.1 ps alone would cost about 1.8 times 14.2 ps.

The fix
'''''''

The iip3 and resbias decks, and the transistor two-tones of the model and
second benches, run every pair twice: at ``tstep`` (28.4 ps) over the
settling time and both windows, as before, and at ``tstep/2`` to the end of
the first window only (1.42 us of 2.53 us at 900 kHz, 0.71 us of 1.11 us at
45 MHz). On each IM3 side, ``post.extrapolated`` takes the first window's
figure to zero step as (4 f(h/2) - f(h)) / 3 and moves the last window's
figure at ``tstep`` by the same change, 4/3 (f(h/2) - f(h)) of the first
window. The window and floor checks stay those of the run at ``tstep``. The
benches print the change as ``step_error_900k_db`` and ``step_error_45m_db``
(iip3), ``step_error_loop_db`` and ``step_error_resistor_db`` (resbias) and
``step_error_db`` (model): what ``tstep`` alone would have overstated. At
typ with the 10 pF port it is 0.67 dB at 900 kHz and 0.30 dB at 45 MHz.

lgiip3 keeps 14.2 ps alone, since in low gain a smaller step moves it by
less than 0.01 dB (table below).

Every two-tone run must now run at fixed steps: ``post.two_tone`` refuses a
run whose steps over its two windows differ by more than 0.1%, and the fine
run must be at half the step. That check found two faults of the old decks.
The header's trtol (7) cut up to 90 steps of the 45 MHz run at 28.4 ps down
to 18 ps. In the resbias deck it cut 5290 of the 80422 steps to as little as
8.5 ps, and the looped stage read -4.01 dBm against +6.97 dBm at fixed
steps: at typ the old deck gave an advantage of 1.74 dB on this circuit,
against 11.28 dB now. iip3 and resbias run ``reltol=1e-6 trtol=1e5``,
with trtol so high that the truncation-error control never cuts a step;
lgiip3 runs ``reltol=1e-7 trtol=7000`` at 14.2 ps, whose steps stay fixed.
The extrapolation with the same 28.4 ps and 14.2 ps runs, as a copy of the
deck, reads +5.365 / +3.960 dBm at typ with the 8 pF port, against +5.372 /
+3.959 dBm from 7.1 and 3.55 ps.

Step check
''''''''''

``make stepcheck`` runs iip3 at typ with both ports and at fast_cold with
8 pF, resbias at typ, and lgiip3 at typ and slow_hot, each at its deck's
step, half of it and a quarter of it (``signoff sim ... --at tstep=...
-j 3 --samples 0 --out build/stepcheck/...``), and tables every signed-off
figure with ``python3 -m zamterm.stepcheck``. It fails if a figure at the
deck's step lies 0.1 dB or more from the quarter step's. For iip3 and
resbias each of the three figures is itself extrapolated, from h and h/2.
On the circuit with the pads and the 0.75 pF Csh (the typ iip3 runs were made
with ``trtol=7000`` before the resbias fault raised it to 1e5; at typ with 10 pF the two read +6.9653 and
+6.9638 dBm):

::

   bench    corner     cport figure         h (ps)     at h   at h/2   at h/4     d h   d h/2     zero
   ---------------------------------------------------------------------------------------------------
   iip3     fast_cold  8p    iip3_900k_dbm    28.4    1.042    1.062    1.061  -0.019  +0.001    1.061
   iip3     fast_cold  8p    iip3_45m_dbm     28.4   -0.334   -0.324   -0.325  -0.009  +0.001   -0.325
   iip3     fast_cold  8p    spread_db        28.4    1.376    1.386    1.387  -0.010  -0.000    1.387
   iip3     typ        10p   iip3_900k_dbm    28.4    6.965    6.974    6.964  +0.001  +0.010    6.961
   iip3     typ        10p   iip3_45m_dbm     28.4    5.248    5.246    5.238  +0.010  +0.008    5.235
   iip3     typ        10p   spread_db        28.4    1.717    1.728    1.727  -0.010  +0.001    1.726
   iip3     typ        8p    iip3_900k_dbm    28.4    5.365    5.369    5.362  +0.003  +0.007    5.360
   iip3     typ        8p    iip3_45m_dbm     28.4    3.960    3.958    3.954  +0.006  +0.004    3.952
   iip3     typ        8p    spread_db        28.4    1.405    1.411    1.409  -0.003  +0.002    1.408
   lgiip3   slow_hot   -     lg_iip3_dbm      14.2   26.011   26.006   26.004  +0.007  +0.001   26.004
   lgiip3   typ        -     lg_iip3_dbm      14.2   32.159   32.157   32.156  +0.004  +0.002   32.155
   resbias  typ        -     advantage_db     28.4   11.280   11.290   11.293  -0.013  -0.003   11.294
   d: the figure less the same figure at h/4; zero: (4 f(h/4) - f(h/2)) / 3
   step check: PASS, every figure at its deck's step lies within 0.1 dB of a quarter of that step

On the built circuit (0.65 pF Csh, pads, 80 fF base pin capacitance), the
same iip3 and resbias runs were made with ``make -j 3 stepcheck-iip3-typ
stepcheck-iip3-worst stepcheck-resbias``. Their 7.1 ps runs ran past the
default time-out on the loaded cores, so they and the 14.2 ps run at typ
with 10 pF were run again alone (``signoff sim ... --at tstep=7.1p -j 2
--samples 0 --out build/stepcheck/rerun-*``). These decks did not yet carry
the 0.1 pS node shunt, and their figures at 28.4 ps equal run B's to the
printed digit. lgiip3 was run with ``make stepcheck-lgiip3`` on the decks
with the shunt; its 3.55 ps run at typ was killed for memory (see the level
sweep below) and made again alone (``--out build/stepcheck/lgiip3-rerun``).
The sweep's three points (attempt 3 below) were run as three ``signoff sim
... sweep --corner typ --at tstep=STEP -j 1 --samples 0 --out
build/stepcheck/sweep-STEP`` commands side by side, the runs that ``make
stepcheck-sweep`` makes one after another. The table is that of ``make
stepcheck``'s last command, ``python3 -m zamterm.stepcheck build/stepcheck
--decks benches --record build/stepcheck/stepcheck.txt`` with its seven
``--expect`` arguments, run on these folders on 2026-12-24:

::

   bench    corner     cport figure         h (ps)     at h   at h/2   at h/4     d h   d h/2     zero
   ---------------------------------------------------------------------------------------------------
   iip3     fast_cold  8p    iip3_900k_dbm    28.4    0.065    0.075    0.075  -0.010  +0.000    0.074
   iip3     fast_cold  8p    iip3_45m_dbm     28.4   -1.004   -0.997   -0.997  -0.006  +0.001   -0.997
   iip3     fast_cold  8p    spread_db        28.4    1.068    1.072    1.072  -0.003  -0.000    1.072
   iip3     typ        10p   iip3_900k_dbm    28.4    4.909    4.911    4.905  +0.004  +0.006    4.903
   iip3     typ        10p   iip3_45m_dbm     28.4    4.043    4.043    4.037  +0.006  +0.006    4.035
   iip3     typ        10p   spread_db        28.4    0.866    0.868    0.868  -0.003  +0.000    0.868
   iip3     typ        8p    iip3_900k_dbm    28.4    3.798    3.802    3.797  +0.001  +0.005    3.796
   iip3     typ        8p    iip3_45m_dbm     28.4    3.004    3.004    2.999  +0.005  +0.004    2.998
   iip3     typ        8p    spread_db        28.4    0.794    0.798    0.798  -0.004  +0.000    0.798
   lgiip3   slow_hot   -     lg_iip3_dbm      14.2   25.888   25.883   25.881  +0.007  +0.001   25.881
   lgiip3   typ        -     lg_iip3_dbm      14.2   32.094   32.092   32.091  +0.003  +0.002   32.090
   resbias  typ        -     advantage_db     28.4    9.229    9.234    9.236  -0.007  -0.002    9.236
   sweep    typ        -     iip3_dbm         28.4    5.001    5.024    5.024  -0.023  -0.000    5.024
   d: the figure less the same figure at h/4; zero: (4 f(h/4) - f(h/2)) / 3
   step check: PASS, every figure at its deck's step lies within 0.1 dB of a quarter of that step

The level sweep
'''''''''''''''

Until this change the sweep ran every level at 14.2 ps alone and the
-45 dBm level again at 7.1 ps as a check. With the pads in (run B) that
check moved the -45 dBm level's IIP3 by -0.18 dB, and a single level at
14.2 ps could not be shown to 0.1 dB.

Each level now runs at the step over the settling time and both windows
and again at half of it to the end of the first window (1.42 us), ten runs
and the gain run side by side. ``post.sweep_level`` moves every tone and IM3
product in dBm, and each side's IIP3, by 4/3 of the change from the first
window at the step to the first window at half of it, as
``post.extrapolated`` does, and the 1:1 and 3:1 lines are fitted to the
moved levels. The window and half-bin checks stay those of the run at the
step. The step floor is now the change of the -45 dBm IM3 phasors over the
first window between the two runs, and IM3 at -45 dBm must still lie 20 dB
above it. The bench prints ``step_error_mNN_db`` for each level. The step
was 14.2 ps in attempts 1 and 2 and is 28.4 ps, the iip3 bench's, since
attempt 3.

The first cut kept 14.2 ps because, with the old check's step floor of
27 dB under IM3 at -45 dBm, the four times larger change from 28.4 to
14.2 ps would have left about 15 dB, under the 20 dB that the bench
requires; attempt 1 found that floor set by the Newton tolerance and not by
the step. The levels keep ``reltol=1e-7``: a single -45 dBm run at 14.2 ps
under ``reltol=1e-6 trtol=1e5`` read IIP3 of +4.907 / +5.077 dBm in its
last window against +4.958 / +5.127 dBm under 1e-7, 0.05 dB apart. Alone on
the machine that run took 220 s of CPU, and a 7.1 ps run to 1.42 us under
1e-7 took 231 s.

Attempt 1, the default absolute tolerances
..........................................

``make stepcheck-sweep`` on the first cut (14.2, 7.1 and 3.55 ps, the
last two extrapolated from 7.1 / 3.55 and 3.55 / 1.775 ps) gave fitted
figures of +4.996, +4.982 and +4.916 dBm. The fit moved by 0.080 dB, under
0.1 dB, but the -45 dBm level alone read +4.730, +4.697 and +4.438 dBm:
its change at half the step grew from -0.18 dB (14.2 to 7.1 ps) to
-0.21 dB (3.55 to 1.775 ps), where a truncation error would fall as the
square of the step. The levels from
-35 dBm up moved by at most 0.003 dB. The quarter-step point ran out of
memory at first: ten runs at 3.55 ps side by side kept every vector, about
2.6 GB each, and the kernel killed runs of the sweep and of lgiip3 beside
it. The level decks now save ``v(out)`` alone, and the quarter-step point
and the lgiip3 run were made again.

Cause: Newton's absolute voltage tolerance. ngspice stops iterating when a
node moves by less than reltol times its value plus vntol, whose default is
1 uV, and at -45 dBm the IM3 at ``out`` lies under that. A likely reading,
not shown further: at smaller steps the predictor lands closer, and Newton
stops within the tolerance with the IM3 part of its error left in. The runs
below show only that the tolerance, and not the step, moves the -45 dBm
figure below 14.2 ps. IIP3 of the low side of the -45 dBm level over the
first window (dBm); the default column comes from the runs of that step
check, and the others from copies of its -45 dBm decks with the options
changed and ``.save v(out)`` added, run alone with ``ngspice -b`` and the
run's start-up file:

.. list-table::
   :header-rows: 1

   * - Step (ps)
     - Default vntol (1 uV)
     - vntol=1e-10
     - vntol=1e-11 abstol=1e-15
     - vntol=1e-12 abstol=1e-15
   * - 14.2
     - +4.966
     - +4.966
     - +4.959
     -
   * - 7.1
     - +4.795
     - +4.904
     - +4.889
     - +4.889
   * - 3.55
     - +4.718
     - +4.874
     -
     -

The iip3 deck at typ with the 10 pF port under ``vntol=1e-10`` read
+4.904 / +4.043 dBm against +4.909 / +4.043 dBm: at -35 dBm the default
tolerance does not move the signed-off two-tone figures.

From 1e-11 to 1e-12 the figure moved by less than 0.0001 dB. A run under
``vntol=1e-12 abstol=1e-16`` had its steps cut down to 0.89 ps by the
truncation-error control, in which abstol also enters, and is no
comparison. Fix: the level decks set ``vntol=1e-11 abstol=1e-15``, under
which the steps stay fixed over the windows.

Attempt 2
.........

``make stepcheck-sweep`` with the tighter tolerances, then at 14.2, 7.1 and
3.55 ps (45 minutes on the 8 cores, with other runs beside it for part of
it):

.. list-table:: IIP3 by level, moved to zero step (dBm), and the fit
   :header-rows: 1

   * - Step (ps)
     - -45
     - -40
     - -35
     - -30
     - -25
     - Fit (dBm)
     - Slopes
     - Step floor at -45 dBm (dBc)
   * - 14.2
     - +4.864
     - +4.893
     - +4.916
     - +5.032
     - +5.403
     - +5.025
     - 2.85 to 3.00
     - -134.8
   * - 7.1
     - +4.878
     - +4.880
     - +4.916
     - +5.034
     - +5.403
     - +5.026
     - 2.85 to 3.00
     - -147.9
   * - 3.55
     - +4.877
     - +4.883
     - +4.916
     - +5.034
     - +5.404
     - +5.027
     - 2.85 to 3.00
     - -155.4

The fit moves by 0.001 dB from 14.2 to 3.55 ps and every level by at most
0.013 dB. IM3 at -45 dBm (-99.9 dBc) lies 34.9 dB above the step floor of
the 14.2 ps point. At 14.2 ps the bench prints step errors of 0.078 to
0.099 dB a level: what 14.2 ps alone would have overstated. ``make sweep``
gave the same +5.03 dBm at 14.2 ps. Against the first cut, the -45 dBm
level rose by 0.13 dB and the fit by 0.03 dB; against run B (14.2 ps
alone, default tolerances, +5.13 dBm) the fit is 0.10 dB lower.

``make sweep`` took 705 s of wall time beside other runs and 2640 s of
user CPU (``time make sweep``), ten level runs and the gain run, against
1460 s of CPU for the six runs of 2026-12-23. The clean-clone ``.ci/run``
of this commit (a4dbba8, empty HOME) passed, with SIGNOFF PASS for both
configurations and every test, but took 1964 s, over the 30 minutes that
CI is allowed: zamterm.toml took 1848 s against 1419 s, its longest iip3
run 631 s against 401 s and the sweep 675 s against 471 s. The sweep's
eleven threads beside the other benches' runs overloaded the 8 cores.

Attempt 3, the iip3 bench's step
................................

With the Newton tolerance fixed, the step floor of the 14.2 ps point lay
34.9 dB under IM3 at -45 dBm and that of the 7.1 ps point 47.9 dB, falling
about as the square of the step, so 28.4 ps could be expected near 23 dB,
over the 20 dB that the bench requires. The levels now run at 28.4 ps and
again at 14.2 ps, which halves the sweep's CPU. At 28.4 ps the truncation-
error control under ``trtol=7000`` cut one step of the windows to 28.1 ps
and post refused the run, so trtol is now 1e6, a product with reltol of
0.1 as in the iip3 bench. At 14.2 ps, where both hold the steps fixed, the
fit read +5.021 dBm under 1e6 against +5.025 dBm under 7000.

Under trtol=1e6 the first ``make sweep`` at 28.4 ps was refused too: four
steps of the -45 dBm run near 0.48 us were cut to as little as 3.55 ps, an
eighth of the step, which is Newton's step cut and not the truncation
control. A copy of that deck with ``itl4=50`` was cut alike. A copy under
``vntol=1e-10`` with the default abstol kept every step fixed, and its step
floor against the 14.2 ps run of that ``make sweep`` lay 22.1 dB under IM3
at -45 dBm. So the decks set ``vntol=1e-10`` alone, which at 7.1 ps read
0.015 dB above ``vntol=1e-11 abstol=1e-15`` (table above).

The three points (run S of the README) took 10, 17 and 24 minutes of wall
time side by side on the 8 cores:

.. list-table:: IIP3 by level, moved to zero step (dBm), and the fit
   :header-rows: 1

   * - Step (ps)
     - -45
     - -40
     - -35
     - -30
     - -25
     - Fit (dBm)
     - Slopes
     - Step floor at -45 dBm (dBc)
   * - 28.4
     - +4.806
     - +4.854
     - +4.904
     - +5.027
     - +5.397
     - +5.001
     - 2.85 to 3.03
     - -122.3
   * - 14.2
     - +4.875
     - +4.876
     - +4.914
     - +5.033
     - +5.403
     - +5.024
     - 2.85 to 3.00
     - -131.3
   * - 7.1
     - +4.868
     - +4.879
     - +4.917
     - +5.034
     - +5.403
     - +5.024
     - 2.85 to 3.00
     - -132.3

The fit at 28.4 ps lies 0.023 dB under that at 7.1 ps, and the -45 dBm
level 0.062 dB under, both inside 0.1 dB. IM3 at -45 dBm (-100.5 dBc) lies
21.8 dB above the step floor of the 28.4 ps point, over the 20 dB that the
bench requires, and its last two windows differ by 0.106 dB, under 0.3 dB.
At 28.4 ps the bench prints step errors of 0.40 to 0.42 dB a level. Below
14.2 ps the step floor no longer falls as the square of the step, which
puts the remaining Newton error near -132 dBc, 32 dB under IM3 at -45 dBm.

``make sweep`` gave the 28.4 ps point's +5.00 dBm (slopes 2.85 to 3.03) and
drew ``doc/sweep.png``; it took 7 min 16 s beside the 14.2 and 7.1 ps
points and 1506 s of user CPU, against 2640 s in attempt 2 and 1460 s for
the six runs of 2026-12-23.

The clean-clone ``.ci/run`` of this attempt (dc40476, empty HOME) passed,
with SIGNOFF PASS for both configurations and every test, in 1882 s, still
over the 30 minutes that CI is allowed. zamterm.toml took 1744 s; the sweep
took 334 s against 471 s in the CI run of a885198 (1527 s in all), but the
benches that this change does not touch were slower alike: the summed run
times of iip3 read 7216 s against 6133 s, model 2130 s against 1563 s,
lgiip3 1595 s against 1243 s, job 559 s against 433 s and power 253 s
against 177 s. Those benches ran about a fifth slower than in that run.
A single -45 dBm level deck run alone after this CI took 215 s, against
231 s for the same deck beside four other runs the night before, so one
core is not slower; why the loaded run was slower is not found. a885198 was
not run again to compare, so it is not shown whether this commit keeps CI
under 30 minutes.

Tolerance
'''''''''

``signoff sim`` puts ``.option seed=1 reltol=1e-4`` in the header of every
deck; the deck's own ``.options`` comes later in ``run.sp`` and wins. A copy
of the resbias run's ``run.sp`` (``build/stepcheck/resbias/spec/resbias/
typ_tstep_28.4p``) whose control section was replaced by ``op``,
``option`` and ``print tstep tfine``, run with ``ngspice -b`` and the run's
``.spiceinit``, printed ``reltol = 1e-06``, ``trtol = 100000``, KLU,
trapezoidal, ``tstep = 2.84e-11`` and ``tfine = 1.42e-11``. Single 14.2 ps
runs of iip3 at typ with 8 pF:

.. list-table::
   :header-rows: 1

   * - Options
     - IIP3 900 kHz / 45 MHz (dBm), spread (dB)
     - CPU (s)
   * - ``reltol=1e-6 trtol=700``
     - +5.504 / +4.027, 1.477
     - 270
   * - ``reltol=1e-7 trtol=7000``
     - +5.498 / +4.031, 1.467
     - 322
   * - ``reltol=1e-8 trtol=70000``
     - +5.495 / +4.031, 1.465
     - 330

Extrapolated from 28.4 and 14.2 ps, ``reltol=1e-6`` and ``1e-7`` read
+5.361 and +5.364 dBm at 900 kHz and +3.960 dBm both at 45 MHz. So 1e-6
holds the extrapolated figures to 0.004 dB at 16% less CPU than 1e-7. For
lgiip3 (IM3 near -104 dBc at typ), a 14.2 ps run under ``reltol=1e-8
trtol=70000`` gave the same output within 50 pV and the same figures to
0.0001 dB as under 1e-7.

Resampling
''''''''''

The measurement resamples each window at a spacing a little off the step.
Ideal tones put on the runs' own time points read, in the IM3 bins, -128.1
dBc at 900 kHz and -160.8 dBc at 45 MHz at 28.4 ps, and -151.4 dBc at
900 kHz at 14.2 ps (lgiip3 and the fine runs). Exact tones with IM3 of
-81 dBc, put through ``post.extrapolated`` on the time points of the typ
runs, come out 0.002 dB high at 900 kHz and 0.001 dB low at 45 MHz. With
IM3 at -107 dBc the extrapolated figure would be 0.04 dB off, which is why
lgiip3 stays at 14.2 ps (47 dB from its IM3 at typ).

Run time
''''''''

CPU of one ngspice run at typ with the 10 pF port, old and new decks run at
the same time on the shared 8 cores (``signoff sim ... iip3 resbias lgiip3
--corner typ --at cport=10p -j 3 --samples 0``, and ``model --corner typ``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Old (s)
     - New (s)
     - Ratio
   * - iip3 (28.4 ps, then 28.4 + 14.2 ps)
     - 156
     - 313 to 326
     - 2.1
   * - resbias
     - 165
     - 308
     - 1.9
   * - lgiip3 (14.2 ps, reltol 1e-4, then 1e-7)
     - 272
     - 311
     - 1.14
   * - model, whole bench
     - 132
     - 249
     - 1.9

Single 14.2 ps runs under ``reltol=1e-7`` cost the same as the extrapolated
pair under 1e-6 (322 s). The last CI run spent about 7500 s of CPU on 1046 s
of sign-off. Scaling its bench times by these ratios adds about 4400 s of
CPU, which at the same packing gives 1655 s of sign-off and about 29 minutes
of CI, and with every core busy about 26 minutes. The ratios were taken at
typ; ``python3 -m zamterm.runtimes`` in the next CI log gives the real
figure. On the shared cores the step check took 39 minutes for iip3 at typ,
19 for iip3 at fast_cold, 20 for resbias and 36 for lgiip3.

Operating point at the two-tone tolerance
-----------------------------------------

With ``reltol=1e-6`` (iip3, resbias, the model's two-tone) and ``1e-7``
(lgiip3), the whole sign-off run with the pads lost two runs, the iip3
deck's typical mismatch sample 6 and lgiip3 at slow_cold. Their operating
point failed in Newton, gmin and source stepping alike, and the same decks
found it at once under the header's ``reltol=1e-4``. A shunt of 1e12 ohm
from every node (``.options rshunt``) fixed both, but in the next clean-clone
run the iip3 deck at slow_hot and the model's two-tone at slow_hot failed in
the same way. Operating-point runs of every iip3, lgiip3 and resbias deck of
the sign-off run (five corners, both ports, ten mismatch samples) then
converged at once with 1e13 and with 1e14 ohm, while the slow_hot deck
failed again with 1e12 ohm. The decks use 1e13 ohm, 0.1 pS, which moves no
figure at the printed digits.


Layout of bias_amp, bypass and bias_mirror
------------------------------------------

These faults were met while drawing the three MOS blocks:

- The kit allows at most 5625 um2 in one MIM (MIM.g), so neither Cbig
  (191.5 um square) nor Cz (129.1 um square) nor the bypass's 10 pF Xcs
  (81.6 um square) can be drawn as one device. Cbig is eight 67.705 um
  units (0.0015% less area, about 0.1% more capacitance from the edges),
  Cz four 64.55 um units and Xcs two 57.7 um units, each with the same
  total area. The schematics repeat the units in the same way.
- The series switch's source strips on Metal2 coupled 34 fF from base to
  swout, which the off switch and the arm hang from base to coll in high
  gain. That cost 0.35 dB of gain at typ. With both strip sets on Metal1
  the coupling is 12.8 fF and costs about 0.13 dB.
- An early route of ``bias`` on a long Metal2 run added about 18 ohm to Q1's
  base feed. The pin now sits on a TopMetal1 pad beside Rd, with via rows on
  Rd's and Rb_rep's heads.
- The source resistors Rs1 and Rs2 are each two 1 by 2.06 um strips in
  parallel, one under each half of their input device, so that they share
  its common centroid. They read 0.5% low (299.7 against 301.3 ohm).
- The eight set-point units cannot cancel a linear gradient in a row of
  eight places with a 3:5 split. The row has nine places and two end
  dummies, with the upper units in places 1, 6 and 8 and the lower ones in
  2, 3, 4, 7 and 9, so both groups have their centroid at place 5.

Magic writes every MOS finger as a device of its own, so the extractions
held 169 (bias_amp), 222 (bypass) and 506 (bias_mirror) MOS devices. With the
bypass's fingers apart, the job bench at typ took 5 min 58 s on one core,
against 1 min 48 s with them merged and 1 min 39 s on the schematic.
``make extract`` now merges every set of fingers that shares gate, bulk,
source and drain nets, model and length into one device with their widths,
junction areas and perimeters summed (``python3 -m zamterm.fingers``), which
leaves 18, 4 and 21 MOS devices. The kit's mismatch scales with the
device's whole area, so the merged device draws the same spread as its
fingers in parallel. signoff checks that each of these netlists still
matches its schematic.

Wiring resistance of the MOS blocks
-----------------------------------

The extraction is capacitance only. The bypass's straps were estimated from
its drawn geometry, from the kit's sheet resistances (Metal1 0.110, Metal2 to
Metal5 0.088, TopMetal1 0.018 ohm/sq), 9 ohm a Via1 to Via4 cut and 2.2 ohm
a TopVia1, with the cut counts read from the GDS and a strip inside a
finger taken as a third of its end-to-end value:

.. list-table::
   :header-rows: 1

   * - Path
     - Estimate (ohm)
   * - base pin to the series switch's drain strips
     - 0.26
   * - switch source to the arm
     - 0.11
   * - arm to Xcs
     - 0.11
   * - Xcs to coll, TopMetal1 plates
     - 0.01
   * - emit pin to the tuning MIMs
     - 0.01
   * - MIMs to the tuning switch's drain
     - 0.06
   * - tuning switch's source to gnd
     - 0.025

The series arm (about 40 ohm) thus carries about 0.49 ohm of wiring and the
emitter branch (about 0.5 ohm of switch) about 0.1 ohm. ``make extract``
adds both to the bypass's netlist as resistors, the first at the series
switch's base side and the second at the tuning switch's source, where each
is in series with the whole of its branch. They cannot stand as a bench part
between the macro's pins and the coils, as the core's buses do, because the
bypass shares base, emit and coll with the core inside the macro.

In bias_amp, the drawn wiring adds about 1.6 ohm to Q1's base feed through
the low-gain switch and Rd (89 ohm) and about 3.6 ohm to Rb_rep (268 ohm).
At typ this lowers Q1's base by about 13 uV (1.6 ohm at 8.4 uA) and the
replica's by about 10 uV (3.6 ohm at 2.8 uA), 3 uV apart, which moves Ic1
by about 0.01%. 1.6 ohm moves the difference-frequency termination
(about 88 ohm at 900 kHz) by under 2%. Neither is carried in the benches.
In bias_mirror the vcc strap drops a few tenths of a mV from either end to
the middle of the PMOS array, where the diode fingers sit, under 0.5% of
the 110:1 ratio.

Circuit faults on the drawn blocks
----------------------------------

Once bias_amp and bias_mirror are simulated from their extractions, a fault
patched into a schematic alone changes nothing that a bench runs, and
signoff refuses an extraction that no longer matches its schematic. Each
circuit fault is now a patch of both the schematic and the layout script,
rebuilt with ``make extract``. ``cz_left_out`` leaves the four Cz units out
of both. The Irep fault first drew Xp2 and Xpc2 with 108 of their 220
fingers. The mirror's layout places its trunks, its NMOS rows and the ntail
drop for 220 fingers, and with 108 (and with 216) its extraction shorted vcc
to the substrate. Leaving half the Xp2 drains off their plate in the layout
alone was refused, because signoff compares the extraction with the
schematic. The fault is now a wiring slip that both views can carry:
``xn2_pair_on_nsrc1`` drops the drain of Xn2's right pair of fingers onto the
nsrc1 track, so the PMOS diode gets 10 uA instead of 40 and Irep falls to a
quarter. The model's IIP3 then reads -11.28 dBm at slow_cold (row
``model_iip3``, -4 dBm), and ``cz_left_out`` drops the loop's phase margin to
13.2 degrees at fast_cold with the 8 pF port.

Sign-off run time with the drawn blocks
---------------------------------------

The clean-clone ``.ci/run`` of a02c7c4, the first with all four blocks
extracted, passed with SIGNOFF PASS on every configuration but took 1989 s
on this machine, over the 30 minutes that CI is allowed; zamterm.toml took
1961 s of it. Its bench table (seconds from each run's start to its last
file, summed over the bench's runs):

::

   bench       runs  longest s   total s
   iip3          20      440.6    7079.1
   job            5      135.1     636.9
   lgiip3         5      339.9    1672.9
   loop          10        3.3      26.2
   model          5      545.0    2637.7
   noise          5        5.6      22.8
   power         25       24.2     306.1
   resbias        1      368.4     368.4
   sparam        25       10.6     159.3
   startup        5       17.7      68.2
   stress        10       50.6     409.6
   sweep          1      401.7     401.7
   volterra       5       41.8     187.6

The sweep's one run holds ten ngspice runs side by side, so it spends about
four times its 402 s of CPU. The three two-tone benches hold four fifths
of the rest.

What a run spends
'''''''''''''''''

The iip3 deck at typ with the 10 pF port, cut to 0.3 us of transient at
28.4 ps, was run under ``perf record``: 35% of its samples fell in the
kit's PSP model (``psp103.osdi``), 20% in libm, most of it the models'
``pow``, 36% in ngspice itself (the npn13G2's VBIC, the loads and KLU) and
4% in the resistors' ``r3_cmc.osdi``. ``rusage all`` on a 0.1 us cut gave
three Newton iterations a time point and 78% of the analysis time in
loading the matrix, for 718 equations. So a run costs its time points times
its devices' evaluations, and only fewer time points or fewer devices
shorten it.

The same 0.4 us cut ran in 16 to 22 s on the extractions and in 15 to 20 s
with the three MOS blocks as schematics, run three at a time; repeats of one
deck varied by a quarter on the shared cores, so the extractions' cost per
step is not told apart from the schematics'.

Attempts
''''''''

1. The MOS blocks' dummies. After the fingers are merged, bias_amp holds
   two MOS dummies with all four terminals on one rail and five dummy rppd
   strips with both heads and the body on gnd, and bias_mirror two such MOS
   dummies (its dummy on psrc2, whose bulk is on vcc, stays). They carry no
   current and load no net. With the nine left out, the 0.4 us cut wrote
   ``v(out)`` identical in every byte, and ``perf`` counted 44 K samples
   against 45 K. ``make extract`` now leaves them out
   (``python3 -m zamterm.fingers``), as it leaves out the core's 28 dummy
   units. Each dummy took its own mismatch draws, so the mismatch samples
   are a new set.
2. A longer step for the 35 dB-deep two-tones. The iip3 and resbias decks
   and the model's transistor two-tone ran at 28.4 ps and again at 14.2 ps
   and extrapolate to zero step. ``signoff sim ... iip3 --corner typ --at
   cport=10p --at tstep=...`` read, extrapolated:

   .. list-table::
      :header-rows: 1

      * - Step (ps)
        - IIP3 900 kHz (dBm)
        - IIP3 45 MHz (dBm)
        - Spread (dB)
        - Floor margin, 900 kHz (dB)
      * - 28.4 (CI run of a02c7c4)
        - 5.0036
        - 4.1327
        - 0.8709
        - 46.6
      * - 35.5
        - 5.0181
        - 4.1318
        - 0.8863
        - 48.9
      * - 42.6
        - 5.0885
        - 4.1129
        - 0.9756
        - 43.3

   42.6 ps moved the spread by 0.105 dB. 35.5 ps moved every figure by at
   most 0.015 dB for a fifth fewer time points (151 K against 189 K at
   900 kHz, 71 K against 89 K at 45 MHz), so iip3, resbias and the model's
   two-tone now run at 35.5 ps and again at 17.75 ps. ``make -j 3
   stepcheck-iip3-typ stepcheck-iip3-worst stepcheck-resbias`` ran them at
   35.5, 17.75 and 8.875 ps on 2026-12-24, and ``python3 -m zamterm.stepcheck
   build/stepcheck --decks benches`` with the four iip3 and resbias
   ``--expect`` arguments tabled:

   ::

      bench    corner     cport figure         h (ps)     at h   at h/2   at h/4     d h   d h/2     zero
      ---------------------------------------------------------------------------------------------------
      iip3     fast_cold  8p    iip3_900k_dbm    35.5    0.160    0.169    0.168  -0.008  +0.001    0.168
      iip3     fast_cold  8p    iip3_45m_dbm     35.5   -0.901   -0.892   -0.892  -0.009  +0.000   -0.892
      iip3     fast_cold  8p    spread_db        35.5    1.061    1.061    1.060  +0.001  +0.000    1.060
      iip3     typ        10p   iip3_900k_dbm    35.5    5.018    5.015    5.010  +0.008  +0.005    5.008
      iip3     typ        10p   iip3_45m_dbm     35.5    4.132    4.134    4.130  +0.002  +0.005    4.128
      iip3     typ        10p   spread_db        35.5    0.886    0.881    0.880  +0.006  +0.001    0.880
      iip3     typ        8p    iip3_900k_dbm    35.5    3.879    3.878    3.874  +0.006  +0.004    3.872
      iip3     typ        8p    iip3_45m_dbm     35.5    3.082    3.085    3.082  +0.001  +0.003    3.081
      iip3     typ        8p    spread_db        35.5    0.797    0.793    0.792  +0.005  +0.001    0.792
      resbias  typ        -     advantage_db     35.5    9.156    9.152    9.152  +0.004  +0.001    9.151
      d: the figure less the same figure at h/4; zero: (4 f(h/4) - f(h/2)) / 3
      step check: PASS, every figure at its deck's step lies within 0.1 dB of a quarter of that step

   Every figure lies within 0.009 dB of a quarter of the step. The floor
   margins at 35.5 ps are 48.9 dB (typ, 10 pF), 51.7 dB (typ, 8 pF) and
   59.4 dB (fast_cold, 8 pF). The sweep keeps 28.4 ps, where its -45 dBm
   level lies only 21.8 dB above its step floor, and lgiip3 keeps 14.2 ps.
3. The order of the runs. signoff starts the runs in the order of the rows
   that read them, and the project's own rows come after the locked ones,
   so lgiip3 (five runs of about 335 s) and the ten mismatch samples of
   iip3 started last and made the end of the run. The project's rows now
   begin with lg_iip3 and iip3_mismatch. Replayed on 8 slots in start order
   with the run times above, the old order ends at 1843 s and the new one
   at 1775 s; the longest run first would end at 1749 s.

The clean-clone ``.ci/run`` of 1e2d15d, with the first three changes and
the fix of the next section, passed with SIGNOFF PASS on every
configuration in 1596 s, zamterm.toml in 1574 s:

::

   bench       runs  longest s   total s
   iip3          20      338.1    4865.7
   job            5      130.7     619.2
   lgiip3         5      494.0    1866.7
   loop          10        3.5      29.3
   model          5      435.3    2113.7
   noise          5        5.1      20.2
   power         25       12.3     231.1
   resbias        1      311.4     311.4
   sparam        25        6.2     123.2
   startup        5       15.9      66.6
   stress        10       43.3     391.3
   sweep          1      349.9     349.9
   volterra       5       36.3     154.9

Its rows ended at 1470 s, 75 s after a perfect packing of the same runs on
8 slots, and the two faults took 86 s after them: 17 s to draw and extract
the patched blocks, then 68 s for the ``xn2_pair_on_nsrc1`` fault's
``model_iip3`` row on the volterra bench.

4. The Irep fault's row. ``xn2_pair_on_nsrc1`` quarters Ic1, so it also
   takes the gain below 13 dB. The patched copy's sparam bench read 9.52
   to 10.77 dB at the five corners (and NF up to 3.36 dB at slow_hot), in
   about 6 s a corner. The fault now fails the ``gain`` row. The model
   bench prints the same model IIP3 as the volterra bench (+4.9594 dBm at
   typ in both), so the ``model_iip3`` row now reads the model bench, and
   no row reads the volterra bench, which stays for runs by hand.
5. lgiip3's step. lgiip3 ran at 14.2 ps alone, 256 K time points a run.
   At 17.75 ps, the iip3 bench's half step, it runs 205 K. Its trtol rises
   from 7000 to 1e6, so that trtol times reltol is 0.1 as in the iip3 and
   sweep decks and the truncation-error control keeps every step fixed.
   ``signoff sim signoff/zamterm.toml lgiip3 --corner typ,slow_hot --at
   tstep=17.75p,8.875p,4.4375p -j 6 --samples 0 --out
   build/stepcheck/lgiip3`` and the same at 17.75 ps at the other three
   corners read, against 14.2 ps in the run of 1e2d15d:

   .. list-table::
      :header-rows: 1

      * - Corner
        - 14.2 ps (dBm)
        - 17.75 ps (dBm)
        - Floor margin at 17.75 ps (dB)
      * - typ
        - 31.225
        - 31.218
        - 47.2
      * - slow_cold
        - 26.602
        - 26.600
        - 56.4
      * - slow_hot
        - 25.336
        - 25.334
        - 59.0
      * - fast_cold
        - 36.139
        - 36.121
        - 37.4
      * - fast_hot
        - 32.954
        - 32.943
        - 43.8

   ``python3 -m zamterm.stepcheck build/stepcheck --decks benches`` with
   the six iip3, resbias and lgiip3 ``--expect`` arguments then added
   these lines to the table above and passed:

   ::

      lgiip3   slow_hot   -     lg_iip3_dbm     17.75   25.334   25.329   25.328  +0.006  +0.001   25.328
      lgiip3   typ        -     lg_iip3_dbm     17.75   31.218   31.220   31.221  -0.003  -0.001   31.221

   lgiip3 now runs at 17.75 ps.

The clean-clone ``.ci/run`` of 5396843 (run F of the README), with all
five changes, passed with SIGNOFF PASS on every configuration and every
test in 1639 s, zamterm.toml in 1617 s. Its rows ended at 1559 s and the
two faults took 35 s. Every figure equals the run of 1e2d15d but lgiip3's
(+25.33 dBm worst, at slow_hot, as before) and the faults'. Yet the same
iip3 runs summed to 5691 s against 4866 s, and the tests took 193 s against
136 s: the shared cores ran about a sixth slower than half an hour before.
The run lies inside the 30 minutes that CI allows and over the 25 minutes
that the project aims at. Its bench table:

::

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

Not done:

- The model bench's transistor two-tone repeats the iip3 deck's 10 pF run
  at 900 kHz at every corner (both read +5.0036 dBm at typ), but signoff
  shares no results between benches, and the locked rows read each from
  its own bench.
- lgiip3 already runs its settling time and exactly two windows of one
  beat each, the least that the window check needs, so a stop once its
  windows agree would save nothing. At 28.4 ps its IM3 at the fast
  corners (about -112 dBc) would lie 16 dB above the -128 dBc that ideal
  tones on 28.4 ps time points read in the IM3 bins (resampling, above).
- Under ``reltol=1e-6`` lgiip3 ran 2% faster and moved by 0.096 dB, so
  it keeps 1e-7.

Two drawings at once
--------------------

The clean-clone ``.ci/run`` of eaeb706 passed every row in 1521 s, but
ended in SIGNOFF FAIL: the build of the ``xn2_pair_on_nsrc1`` fault failed
in ``layout/lna_core.py`` with ``FileNotFoundError:
'/tmp/bondpad_code_pre.py'``. signoff builds both faults side by side, each
with ``make extract``, and the kit's PCell library writes each module that
it preprocesses to one fixed name in the temporary folder and deletes it
after loading it, so one drawing deleted the other's file. signoff sets
``TMPDIR=/tmp`` for the tools that it runs, so a per-run TMPDIR in the
Makefile would not reach a fault's build either. ``new_layout`` in
``layout/primitives.py`` now loads the library with Python's temporary
folder set to a folder of its own, and removes it after.
``tests/test_layout.py`` loads the library with a folder standing on that
fixed name, which failed before the change and passes after it. The four
drawings are the same as before (``klayout.db.LayoutDiff``). ``signoff run
signoff/zamterm.toml --only faults`` then built both faults side by side
and caught both: ``model_iip3`` read -13.52 dBm at fast_cold and
``loop_phase_margin`` 13.15 degrees at fast_cold with the 8 pF port. That
command also starts a clean run of every row first, which was stopped.

Datasheet surroundings
----------------------

Three conditions that keep the rows on a chip were missing from the
datasheet, and an ordinary guess for each misses a row or passes its
rating. The runs below are copies of bench decks that ``signoff sim`` wrote
on 2026-12-25 for the circuit of d216e51, each changed in one place and run
with ngspice.

The tank's Ct and Rq return to the macro's vcc, while Ld runs from coll to
the board's supply, so the tank current at 880 MHz flows through the vcc
tie, which every bench makes ideal. A copy of the sparam deck at typ with an
inductor between the supply and the macro's vcc and pads read a gain of
15.71 dB with none, 12.86 dB with 0.5 nH and 9.40 dB with 1 nH, and the
collector impedance fell from 38.6 to 27.8 and 18.6 ohm. The inductance is
in series with the Ct and Rq branch, so the branch's equivalent parallel
resistance falls below Rq's 55 ohm. The application circuit now requires the two to be one node at
880 MHz.

The pin table gave no voltage for iref. Copies of the startup deck at the
five corners that also record v(iref) read the settled pin at 0.479 V
(fast_cold), 0.574 V (slow_cold), 0.581 V (typ), 0.624 V (fast_hot) and
0.738 V (slow_hot), which leaves the reference 0.34 V at 1.08 V. During the
start-up overshoot, after power-up and after pd is released, it lies above
0.75 V for about 0.2 us at slow_hot and peaks at 0.80 V. The iref row now gives the range and the headroom.

The section on the 1.2 V supply called two tones of -25 dBm the largest
test signal without limiting the input to it. Copies of the stress deck
with the 8 pF port at two tones of -20 dBm read a collector peak of 1.57 V
at typ and 1.73 V at fast_cold, against 1.41 and 1.55 V at -25 dBm in the
same runs. The high-gain operation now limits each tone to -25 dBm.
