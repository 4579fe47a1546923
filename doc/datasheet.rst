=====================================
zamterm, 880 MHz low-noise amplifier
=====================================

zamterm is a low-noise amplifier hard macro for the 880 MHz cellular band in
IHP SG13G2, supplied from 1.2 V (1.08 to 1.32 V) over -40 to 125 C. Its gain
stage is an inductively degenerated common-emitter array of 24 npn13G2 units,
biased by an active loop around an eight-unit replica in the centre of the
array. The loop holds the base at a low impedance from 100 kHz to about
45 MHz, the range of difference frequencies between a transmit leak and a
jammer, which cancels the second-order interaction that otherwise adds to
the stage's third-order distortion and raises its IIP3 under
cross-modulation (V. Aparin and L. E. Larson, "Linearization of Monolithic
LNAs Using Low-Frequency Low-Impedance Input Termination", sections 2 to 4).
A bypass gives a low-gain mode, and power-down turns every branch off. You
add four coils, and the macro drives a mixer input directly.

Block diagram
=============

::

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

The coils (U) are outside the macro. Everything else in the diagram is inside
it.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vcc, gnd
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - base
     - in
     - Q1 base. Lg from the duplexer port and the choke Lch end here.
   * - bias
     - out
     - bias loop output, through Rd, to the choke Lch
   * - emit
     - in/out
     - Q1 emitter, to Le
   * - coll
     - in/out
     - Q1 collector, to Ld
   * - out
     - out
     - RF output after the on-chip coupling MIM, to the mixer input
   * - iref
     - in
     - reference current, 20 uA at 27 C, PTAT, sourced into the pin. The
       pin sits at 0.48 to 0.74 V in operation, so the reference must hold
       its current with vcc - 0.74 V across it, 0.34 V at the lowest
       supply (startup deck at the five corners with v(iref) recorded,
       2026-12-25).
   * - mode
     - in
     - 1 = high gain, 0 = low gain, CMOS level to vcc
   * - pd
     - in
     - 1 = power-down, CMOS level to vcc

``out`` carries no DC from the macro in either mode, so the mixer input
biases itself.

Application circuit
===================

Connect the four coils as in the block diagram. Each coil is characterized
as an ideal inductor in series with a constant resistor of 2 pi 880 MHz L / 15
(Q of 15 at 880 MHz), which is also its DC resistance.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 64

   * - Coil
     - Value
     - Series R
     - Purpose
   * - Lg
     - 10 nH
     - 3.69 ohm
     - matches the base (Cx, Q1, the on-chip 0.65 pF shunt MIM Csh and the
       base pad) to 50 ohm at 880 MHz with Le, and with the port resonates
       Csh and the pad just above 1.8 GHz, so the base sees a high inductive
       termination at the second harmonic
   * - Le
     - 1.3 nH
     - 0.48 ohm
     - sets the real part of the input impedance near 50 ohm and stays small
       for NF; the low-gain emitter MIM is tuned to it
   * - Ld
     - 3 nH
     - 1.11 ohm
     - resonates the tank MIM Ct (10.4 pF) at 880 MHz
   * - Lch
     - 100 nH
     - 36.9 ohm
     - feeds the loop's output to the base, 553 ohm at 880 MHz against the
       50 ohm port

Every figure assumes that the macro's vcc and the supply end of Ld are one
node at 880 MHz. Ct and Rq return to the macro's vcc, so inductance between
the two, such as a vcc bond wire, lowers the gain below its row.

Each coil value is the whole inductance from the board to the pad, the bond
wire included. Lg is part of the second-harmonic network, so count every
inductance from the port to the base pad in it. A larger Lg and extra
capacitance on the base pin both move the network's resonance down toward
the second harmonic, which raises the 900 kHz figure faster than the 45 MHz
one. The low-gain match depends on Le, because the bypass's emitter MIM
resonates it. If you change Le, size that MIM to about 36 pF nH / Le.

Pads and base capacitance
-------------------------

Every off-chip pin (base, bias, emit and coll) is bonded from a pad with the
PDK's 2 kV ESD diode pair (diodevdd_2kv to vcc and diodevss_2kv to gnd),
about 25 fF each at the base's bias. The PDK's bondpad model is empty, so
the pad's own capacitance is estimated from its cell, an 80 um octagon of
TopMetal2 alone. Its 5300 um2 at 3.23 aF/um2 and 265 um of edge at
31.2 aF/um to the substrate (the PDK's extraction rules) give 25 fF, and the
strap to the diodes adds about 5 fF, so each pad carries 30 fF of metal.

The base pin's capacitance besides its ESD diodes, the pad's metal and the
top level's base wiring together, may lie anywhere from 20 to 140 fF. This
range allows 110 fF for the wiring from the pad to lna_core and to the
bypass switch. Every row holds at both ends of it, at every corner and with
both port capacitances. The benches run at 80 fF, its centre.

Every figure in this datasheet was simulated with the surroundings below.
Match them, or rerun the benches with your own.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Model
   * - duplexer port
     - 50 ohm source, shunt Ca, series Lb and Cb, and shunt C0 at the port,
       with Ca = Cb = C0 = half the port capacitance of 8 or 10 pF, and Lb of
       15.13 nH for 10 pF and 17.17 nH for 8 pF. The model has no DC path,
       and at the difference frequencies it is the port capacitance alone.
   * - mixer input
     - 1 kohm in parallel with 0.4 pF, returned to the mixer's own 0.6 V bias
   * - reference
     - 20 uA x T / 300.15 K into iref, with 5 Mohm in parallel
   * - mode and pd
     - vcc-level sources through 1 kohm

Operation
=========

High gain
---------

Hold mode at vcc and pd at gnd. The bias loop sets Q1's collector current
(Ic1) to 24/8 times the current that the bias mirror forces into the
replica's collector, 6.6 mA at 27 C from the 20 uA reference. The amplifier
compares the replica's collector (rep_c) with a set point of 0.625 vcc and
drives the replica's base and, through Rd and Lch, Q1's base, so Ic1 scales
with the reference current (5.1 mA at slow_cold and 8.6 mA at slow_hot in the
startup bench). Its 55 pF output capacitor is the loop's dominant pole, and
the loop crosses unity in high gain between about 30 MHz (slow_hot) and
73 MHz (fast_cold). Below the crossover the base sees the loop's low output
impedance behind the choke and Rd, about 80 to 100 ohm at 900 kHz, and above
it the duplexer port, which is what raises IIP3 at both the 900 kHz and the
45 MHz tone spacings.

Once the difference frequency is terminated low, the base's termination at
the second harmonic (about 1.76 GHz) sets IIP3, through the 2w term of
equation 2 of the paper (section 3). A 0.65 pF MIM (Csh) from the base to
ground inside the macro, with the base pad's capacitance, resonates Lg and
the port just above the products of the 45 MHz pair (1715 to 1805 MHz), so
the base sees a high inductive impedance at 2w instead of the low one that
Lg and the port give alone. Csh is sized so that the whole base capacitance
range of the pads section keeps the resonance above those products. At the
upper end of the range the resonance moves toward 2w, which raises the
900 kHz figure and the spread together, and at the lower end every figure
falls. This is why Lg is 10 nH and why you must keep the base pin's
capacitance within its range.

In high gain, keep each tone at or below -25 dBm of available power at the
port. Above that level, the collector's peak can pass 1.6 V, so switch to
low gain.

Low gain
--------

Pull mode to gnd. The loop's output is switched off from the choke and
``bias`` is pulled to gnd, so Q1 is off. An NMOS switch connects the base
through a 35 ohm arm and a 10 pF series MIM to the collector, where the tank
terminates it, and ``out`` follows the collector through the coupling MIM as
in high gain. A switched 27.7 pF MIM from the emitter to ground resonates
Le, so the emitter looks resistive and sets the real part of the input
match.
The change of gain settles within the switch time given in the
characteristics, in either direction.

Power-down
----------

Drive pd to vcc. The bias mirror, the set-point divider and the amplifier's
tail are switched off, and ``bias`` is pulled to gnd. The reference current
keeps a path to gnd inside the macro, so iref stays near gnd and does not
charge your reference's shunt. When pd falls, the loop restarts and Ic1
settles within the start-up time given in the characteristics. Ic1
overshoots before it settles (see the start-up curves).

Supply of 1.2 V
===============

The published design ran from 3 V in a 0.5 um SiGe BiCMOS process (Aparin
and Larson, section 5 and Table II). zamterm runs from 1.2 V because the
npn13G2 breaks down near 1.6 V, and the peak of v(coll) - v(emit) must stay
below that at 1.32 V with the largest input in high gain, two tones of
-25 dBm (row ``collector_peak``). The lower supply shaped three parts of the
design.

The load is de-Q'd. Ld of 3 nH with Q 15 alone is about 250 ohm at
resonance, or 200 ohm with the mixer's 1 kohm (from the coil model above),
which would give about 14 dB more gain and five times the collector swing. An rppd of 55 ohm (Rq) across
the tank brings the collector impedance at 880 MHz to about 40 ohm (the
sparam bench's zcoll_ohm, 39.9 ohm at typical in the whole sign-off run of
2026-12-23). Only capacitors and resistors lie between the collector and
``out``, so the collector swings at least as far as ``out``, and the peak
grows with the gain. At 1.32 V a gain of 14.5 dB already gives a peak of
about 1.51 V, so the de-Q'd tank is what keeps the peak within its row at
the fast corners (design notes, section Collector peak against its
budget).

Le is small. With the collector impedance held near 40 ohm, the gain is set
by its ratio to the reactance of Le, 7.2 ohm at 880 MHz for 1.3 nH. The same
coil sets the real part of the input impedance near 50 ohm at Q1's current
and stays small for NF (README, section Application circuit).

The bias sets the replica's collector. The published bias, a current mirror
with a beta helper (Aparin and Larson, section 5), needs two Vbe of
headroom, which 1.08 V at -40 C does not leave. zamterm closes an NMOS-input
amplifier around the replica instead and holds rep_c at 0.625 vcc
(0.675 V at 1.08 V, 0.75 V at 1.2 V), set by an rppd divider of 30 and
50 kohm. That point keeps the replica out of saturation and the
amplifier's tail in saturation at the cold, low-supply corner. In a copy
of run A's startup deck that measures the node voltages at 2.4 us, after
the loop settles, the replica's
Vbc is +0.18 V at slow_cold and +0.03 V at slow_hot, the tail's drain sits
at 0.19 and 0.17 V, and the Irep cascode keeps 0.28 and 0.20 V (design
notes, section Irep cascode headroom at slow_hot). Ic1 tracks 24/8 times
the replica's current within the ``bias_tracking`` row at every corner.

Electrical characteristics
==========================

Every row of the specification is met at every corner in run F of the
README, the clean-clone ``.ci/run`` of commit 5396843 on 2026-12-24, which
ended with SIGNOFF PASS. In its benches the four blocks are simulated from
their extractions, with the pads, the drawn buses' and the bypass straps'
estimated resistance and a base pin capacitance of 80 fF. The binding
figures are gain of 14.88 dB (slow_hot), NF of 2.43 dB (slow_hot), S11 of
-24.4 dB over the typical mismatch samples and -16.9 dB worst corner, IIP3
at 900 kHz of +0.16 dBm (fast_cold, 8 pF), a spread of 1.06 dB against
45 MHz, an advantage of 9.16 dB over a 10 kohm bias, and 11.03 mW at
typical. The stretch rows are met: +3.88 dBm (8 pF) and +5.02 dBm (10 pF)
at typical against +2 dBm, and +5.10 dBm from the level sweep. The IIP3
figures are extrapolated to zero step, and a quarter of the benches' step
moves none of them by 0.1 dB or more. On the circuit before bias_amp,
bypass and bias_mirror were drawn, both ends of the base capacitance range
(20 and 140 fF) held every row: the lowest IIP3 was -0.42 dBm (fast_cold,
8 pF, 20 fF) and the largest spread 1.33 dB (typ, 10 pF, 140 fF), in run E
of the README. The table below gives every row of run F at every corner.

.. include:: characteristics.rst

Typical curves
==============

The curves come from ``signoff sim`` runs of the curves, loop and startup
benches at the five corners on 2026-12-24, with the four blocks simulated
from their extractions. The shaded band is 860 to 900 MHz. The data of each
figure are in a CSV file of the same name beside it, whose first line names
the runs.

.. figure:: gain_s11.png

   Gain into the mixer input, v(out) / (Vs / 2), and S11 against frequency
   at the five corners in high gain and at typical in low gain (dashed),
   drawn by ``make datasheet`` from the curves bench runs of 2026-12-24.

.. figure:: noise_figure.png

   Noise figure from .noise with the source at 290 K, as in the noise bench,
   at the five corners in high gain, drawn by ``make datasheet`` from the
   curves bench runs of 2026-12-24.

.. figure:: loop_gain.png

   Bias loop gain by Tian's method at the replica base in high gain, at
   typical and at fast_cold (the lowest high-gain phase margin) with 10 pF
   (solid) and 8 pF (dashed) ports, crossovers and phase margins marked,
   drawn by ``make datasheet`` from the loop bench runs of 2026-12-24.

.. figure:: startup.png

   Ic1 (top), rep_c (solid) and the set point (dotted) after the supply rises
   and after pd is released, at the five corners, drawn by
   ``make datasheet`` from the startup bench runs of 2026-12-24.

.. figure:: sweep.png

   Fundamental and IM3 against the available tone power at 900 kHz
   spacing, typical, extracted lna_core with the pads, both referred to the
   input, with the fitted 1:1 and 3:1 lines meeting at +5.00 dBm, each level
   moved to zero step from fixed steps of 28.4 and 14.2 ps, drawn by
   ``make sweep`` from its run of 2026-12-24.

The loop's lowest phase margin over both modes lies in low gain, where Cbig
alone is the dominant pole, and is the one that the characteristics give.

Layout
======

.. figure:: lna_core_layout.png

   lna_core as drawn by ``make layout``.

lna_core is drawn from the kit's cap_cmim and rppd PCells and its fixed
npn13G2 cell. Q1's 24 units and the replica's eight sit in one array of four
rows of eight, with the replica in the middle two by four and a ring of
dummy units around it. Cx lies under the array, the tank MIMs and Cout to its
right, and the replica ballast above it.

.. figure:: bias_amp_layout.png

   bias_amp as drawn by ``make layout``, 278.0 by 259.4 um.

.. figure:: bypass_layout.png

   bypass as drawn by ``make layout``, 214.9 by 157.8 um.

.. figure:: bias_mirror_layout.png

   bias_mirror as drawn by ``make layout``, 159.8 by 59.2 um.

bias_amp, bypass and bias_mirror are drawn from the kit's sg13_lv_nmos,
sg13_lv_pmos, rppd and cap_cmim PCells. bias_amp's input pair with its
source resistors and its mirror load are each in common centroid with end
dummies, and its eight set-point units sit in one row placed so that a
linear gradient cancels in their 3:5 ratio. bias_mirror's Irep source (220
fingers) and its diode (4 fingers) share one common centroid, as do their
cascodes, and its NMOS input mirror is one interdigitated row. The bypass's
series and tuning switches have wide straps, whose estimated 0.49 and
0.1 ohm every bench carries. lna_core occupies 40 562 um2, bias_amp
72 104 um2, bypass 33 911 um2 and bias_mirror 9 462 um2. The top level,
which places the four blocks and wires them to the pins, is not drawn yet.

.. include:: touchstone.rst

Volterra model
==============

``model/volterra.py`` predicts the stage's IIP3 and NF from its device
parameters and terminations. It follows the Aparin and Larson paper,
sections 2 and 3: equation 1 for the intercept, equation 2 for the
third-order coefficient epsilon with the second-order interaction through
k at the spacing and at 2w, and Table I for A1, H and k. Here w Le is close
to 1/g1, so k(2w) is computed in full, not as 1/g1 (equation 3), and every
impedance is complex.

The ``model`` bench gives the model its parameters at each corner from
block simulations of the circuit as built:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Source
   * - g1, g2, g3
     - DC sweep of lna_core's collector current against the intrinsic
       base-emitter voltage, at the bias that the loop sets and at the
       units' own temperature, fitted by a polynomial
   * - rB, rE, beta, tau_F, C_JE, Cmu
     - the npn13G2 operating point that ngspice reports for each unit,
       summed over the 24 units
   * - terminations
     - .ac runs of the whole macro with the 24 gain units left out,
       driven by 1 A into base, emit and coll in turn and by the
       generator, from 100 kHz to 45 MHz and on 1 MHz grids around w and 2w

The measured terminations form a three-port at base, emit and coll. The
model solves the stage in that three-port by nodal analysis, with Cx
outside rB and rE and the base-collector capacitance Cmu from the intrinsic
base to the collector. With Cmu left out and a diagonal three-port this is
Table I exactly. Table I as printed, with Cx across the intrinsic junction
and no Cmu, reads 1.7 to 3.6 dB low at every corner (``table1_iip3_dbm``),
because the current in Cx does not cross rB and rE, and Cmu sees the
collector swing. Each tone and product is evaluated at its own frequency,
which matters at 45 MHz spacing.

Run F of the README gives, from the model bench with the 10 pF port (Ic1
at the model bench's operating point):

.. list-table::
   :header-rows: 1

   * - Corner
     - Ic1
     - Model IIP3
     - Transistors
     - Error
     - Table I as printed
     - Model NF
     - .noise NF
   * - typ
     - 6.54 mA
     - +4.96 dBm
     - +5.02 dBm
     - 0.06 dB
     - +1.26 dBm
     - 1.41 dB
     - 1.51 dB
   * - slow_cold
     - 5.06 mA
     - +2.38 dBm
     - +2.62 dBm
     - 0.24 dB
     - +0.93 dBm
     - 1.26 dB
     - 1.45 dB
   * - slow_hot
     - 8.60 mA
     - +7.51 dBm
     - +5.89 dBm
     - 1.62 dB
     - +6.20 dBm
     - 2.27 dB
     - 2.43 dB
   * - fast_cold
     - 5.09 mA
     - +0.72 dBm
     - +0.91 dBm
     - 0.19 dB
     - -2.58 dBm
     - 0.94 dB
     - 0.99 dB
   * - fast_hot
     - 8.77 mA
     - +5.65 dBm
     - +5.95 dBm
     - 0.29 dB
     - +2.77 dBm
     - 1.64 dB
     - 1.68 dB

The model meets its 2 dB agreement at every corner, and its own IIP3 meets
-4 dBm at every corner (rows ``model_agreement`` and ``model_iip3``). At
typical the stage's parameters are g1 = 0.223 A/V, g2 = 3.51 A/V^2,
g3 = 31.3 A/V^3, rB = 3.7 ohm, rE = 1.2 ohm, beta = 735, tau_F = 0.22 ps,
C_JE = 70 fF and Cmu = 43 fF, with Cx and the wiring (2.60 pF) in the
three-port (the model bench at typ in the ``make model`` run of
2026-12-23). The DC sweep of the kit's npn13G2 model gives g3 at about half
of the Ic/(6 Vt^3) of an ideal exponential.

``make model`` sweeps the typical stage and writes each curve with its
data in ``doc/model_*.csv``, whose first line names the runs. The
termination and spacing figures come from its run of 2026-12-23 on the
circuit with the second-harmonic network, with the transistor points of its
own iip3 and resbias runs. The two figures of the 2w termination come from
its earlier run of that day on the circuit before the network (Lg 6.8 nH,
no Csh), the map from which the network was chosen. ``make model`` has not
been run again with the pads and the 0.65 pF Csh, so every curve below is
from the circuit before them, and its transistor points were taken at
28.4 ps without the extrapolation to zero step.

.. figure:: model_termination.png

   IIP3 against a resistive base termination at 900 kHz (typ, 10 pF port).
   The bias loop holds the base at 88 ohm, where the model reads +4.34 dBm
   and the transistors +4.72 dBm. With 10 kohm and the choke in place of
   the loop, in parallel with the 10 pF port (8.7 kohm), the model reads
   -2.94 dBm and the transistors -3.44 dBm. Below about 20 ohm the
   termination no longer matters, because rB and rE then set the limit
   (equation 7 of the paper).

.. figure:: model_spacing.png

   IIP3 against tone spacing, with the tones centred on 879.75 MHz, at typ
   and at slow_hot, where the loop's termination is highest. At typ the
   model reads +3.70 dBm at 45 MHz, where the iip3 bench reads +3.88 dBm.
   At slow_hot the model lies 1.49 dB above its own two-tone at 900 kHz,
   the largest error over the corners (design notes, second-harmonic
   termination).

.. figure:: model_second.png

   IIP3 at 900 kHz spacing against the reactance at 2w for three resistances
   (typ, 10 pF port), with the transistor points of the ``second`` bench,
   whose ideal test element in the bench moves the termination at 2w alone,
   on the circuit before the network. Lg alone made that circuit's own
   termination 3.5 + j54 ohm at 1.76 GHz, near the minimum.

.. figure:: model_second_map.png

   The model's IIP3 over R and X at 2w, at typ and fast_cold with both
   ports, with the transistor points (transistors/model, dBm). A shunt
   network at the base only adds conductance, so it reaches the inside of
   the dashed circle alone. At typ the model follows the transistors within
   0.2 dB over the map. At fast_cold it does not (up to 5 dB near its
   predicted null), so a 2w network must be checked on the transistors at
   the cold corners. The design notes give the figures.

You can call the model with your own terminations. For example, a 1 nH
coil of your own at the emitter changes the emitter branch of the
three-port, and ``model.volterra.two_tone_iip3`` returns the new IIP3 from
the same device parameters.

The model leaves out the nonlinearity of the base-collector junction and of
the base current beyond its tracking of the collector current, avalanche,
and the self-heating that the spacing can modulate. Its NF counts the
passive losses outside the gain units as thermal noise, rB, rE and the shot
noise of base and collector, but not the bias amplifier's MOS noise.

Limitations
===========

- The extractions are capacitance only. lna_core's base and emitter
  buses add about 0.33 and 0.37 ohm from the pins to the 24 units,
  estimated by hand from the drawn geometry. With such resistors added to
  the schematic, NF rose by about 0.1 dB and the worst IIP3 fell by about
  0.5 dB (design notes, section Bus resistance outside the extraction).
  The wiring of bias_amp adds about 1.6 ohm to Q1's base feed and 3.6 ohm
  to the replica's, which no bench carries; they move Ic1 by about 0.01%
  (design notes, wiring resistance of the MOS blocks).
- The coils are lumped models with a constant Q of 15 and no
  self-resonance. A real coil's loss and parasitic capacitance move the
  match, the gain and NF.
- The top level is not drawn yet. The four blocks are simulated from their
  extractions, but the wiring between them and to the pins is in no
  extraction. The bypass's strap resistance is estimated from its drawn
  geometry, as are the core's buses.
- The pad capacitance is estimated from the pad cell, because the PDK's
  bondpad model is empty. The top level's base wiring is not extracted yet,
  and it must stay within the base capacitance range of the application
  circuit.
- The collector peak with two tones of -25 dBm reaches about 1.55 V at the
  fast corners, inside the 1.6 V row and above the model's open-base
  avalanche limit of 1.50 V at fast_hot. The base is fed from the loop at
  about 89 ohm, so Q1's avalanche current stays under 13% of its base
  current and moves Ic1 by at most 0.25% (design notes, collector peak
  against its budget).
- ngspice's devices are noiseless in transient. NF comes from .noise alone,
  and the two-tone and whole-circuit runs carry no noise.
- Ic1 overshoots after power-up and after pd is released, at most to about
  2.9 times its final value for about 0.14 us (slow_cold, power-up), before
  the loop settles (design notes, section Start-up overshoot).
