Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner with real loads, and the first whole
circuit was reviewed again block by block from its runs (cases C1 to C4).
Each finding below was fixed, and the last column names the bench or test
that now shows the case. A finding whose part is not built yet is listed in
``signoff/pending`` and says so here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ld of 2 to 5 nH at Q 15 gives a collector load of 140 ohm or more, so
       24 to 36 dB of gain, and two -25 dBm tones drive the collector past
       breakdown and into saturation.
     - high
     - Collector load set to 39 to 78 ohm by a de-Q rppd (Rq) and MIM (Ct)
       across the collector. Rq's noise is in the NF budget.
     - ``sparam`` (gain_db, zcoll_ohm) and ``stress`` (vce_peak_v) at every
       corner.
   * - R2
     - With no RF ground at the amplifier end of the choke, about 0.3 pF
       resonates with 100 nH near the band. This traps the base (S11 -6.5 dB,
       NF 4.3 dB) and the loop crosses unity again at 1 to 2 GHz.
     - high
     - Cbig (10 pF MIM) on the amplifier output and a damping rppd Rd toward
       the choke.
     - ``loop`` (worst margin over every unity crossing, 1 kHz to 10 GHz);
       ``sparam`` and ``noise`` with the whole bias network present.
   * - R3
     - Rx returned to the set point carries the offset that makes the base
       current. At slow_hot the loop cannot deliver it and Ic1 falls to about
       1.5 mA.
     - high
     - Rx in series with Cz to ground, a lead network that carries no DC.
     - Project row ``bias_tracking`` (Ic1 within 5% of 24 times the
       replica) at every corner; ``startup`` prints v(rep_c) and the set
       point.
   * - R4
     - A 1:1 set-point divider leaves the tail 0.02 V at slow_cold, and the
       divider draws 13.5 to 16.5 uA in power-down.
     - medium
     - 30k/50k divider (0.625 vcc) with a pd-driven PMOS at its top.
     - ``power`` (pd_ua); ``startup`` at slow_cold.
   * - R5
     - Here w Le is close to 1/g1, so the base termination at 2w sets IIP3
       and an undefined port moves it by about 3 dB.
     - medium
     - The port is modelled element by element and is capacitive at
       1.76 GHz. The Volterra model takes the termination at 2w.
     - The port model is fixed in ``benches/lib/parts.sp`` and every bench
       uses it. The ``model`` bench measures the termination at 2w at every
       corner and holds the model to the transistors (row
       ``model_agreement``); ``make model`` sweeps the termination at 2w
       (``doc/model_second.png``).
   * - R6
     - At -25 dBm two tones swing 88% of Ic with Le = 1 nH, so an IIP3 taken
       there is not a small-signal figure.
     - medium
     - IIP3 at -35 dBm a tone; the stress bench alone uses -25 dBm.
     - ``tests/test_measure.py`` shows the two-tone floor below -100 dBc.
       The ``sweep`` bench holds IM3 to its 3:1 slope within 0.2 dB/dB from
       -45 to -25 dBm at typical; in the whole sign-off run of 2026-12-23
       the neighbour slopes read 2.88 to 2.99 dB/dB.
   * - R7
     - The model's open-base avalanche limit is 1.50 V at fast_hot, below a
       1.55 V collector budget.
     - high
     - Collector budget 1.45 V at the fast corners, with the low load of R1.
     - ``stress`` (vce_peak_v) at fast_cold and fast_hot.
   * - R8
     - Opening the low-gain switch left the amplifier driving 0.25 pF, so the
       loop crossed at about 500 MHz with no margin.
     - medium
     - Cbig sits on the amplifier side of the switch.
     - ``loop`` in both modes; ``job`` through both mode edges.
   * - R9
     - Opening the iref branch in power-down lets 20 uA into the
       reference's 5 Mohm and drives the pin toward 100 V.
     - medium
     - Power-down shorts the iref diode to ground.
     - ``power`` (pd_ua) with the reference on.
   * - R10
     - Q1's base current crosses the switch and the choke but the
       replica's does not. At slow_hot 1 mV of difference costs 3% of Ic1.
     - medium
     - Rb_rep of 24 times the series resistance in the replica base, and an
       emitter ballast of 24 times the emitter's.
     - Project row ``bias_tracking`` at every corner.
   * - R11
     - Removing the replica ballast moves Ic by 6 to 9%, which fails no row,
       so such a planted fault proves nothing.
     - medium
     - Planted faults must cross a limit.
     - ``cz_left_out`` (loop phase margin) and ``irep_half_units`` (the
       model's IIP3, row ``model_iip3``) in ``signoff/zamterm.toml``, and
       ``rq_half_length`` in ``signoff/lna_core.toml`` (core gain).
   * - R12
     - Fine steps throughout made the job bench the longest run, not the
       two-tone.
     - medium
     - The job bench caps its step at 1 ns and lets the truncation-error
       control refine it while the tone is on, and it is listed first. The
       two-tone benches hold 28.4 ps steps because their tones are on
       throughout.
     - The CI log prints each bench's run times (``zamterm.runtimes``).
   * - M1
     - ``out`` follows the coupling MIM and the mixer biases its own input.
       In low gain a bypass with no series capacitor would sink that bias
       through the switch, the base, the choke and the bias pull-down, and
       turn the mixer off. A bench load with no DC bias hides this.
     - high
     - The bypass ends on ``coll`` through a series cap_cmim, and ``out``
       follows the collector through Cout. Every bench returns the mixer's
       1 kohm to 0.6 V.
     - Project rows ``mixer_bias_high`` and ``mixer_bias_low`` (DC at out in
       both modes) in ``sparam``.
   * - C1
     - One replica npn13G2 set a 24-unit stage. The kit draws every unit's
       emitter area with a 10% sigma, so over 20 typical samples Ic1 spanned
       0.88 to 1.21 times its set point, and IIP3 had a sigma of 0.40 dB.
     - high
     - An eight-unit replica at Q1's current density in the centre of the
       drawn array, its ballast and Rb_rep scaled by 24/8, the Irep mirror
       sized for matching, and the loop recompensated (Rx 500 ohm, Cz
       30 pF, Cbig 20 pF).
     - Project rows ``bias_tracking_mismatch`` (power, 20 typical samples,
       0.9 to 1.1) and ``iip3_mismatch`` (iip3, 10 typical samples,
       -4 dBm or more).
   * - C2
     - With Q1 off in low gain, Lg, Cx and Le are near series resonance and
       the tank loads out, so S11 was -4.7 dB and the gain -9.7 dB at the
       worst corners. Low-gain IIP3 had no bench.
     - high
     - The bypass ends on the collector through an 18 ohm arm and a 10 pF
       MIM, and a switched 36 pF MIM tunes Le at the emitter in low gain.
     - Project rows ``low_gain`` (job), ``low_gain_s11`` (sparam) and
       ``lg_iip3`` (lgiip3, two tones of -20 dBm) at every corner.
   * - C3
     - The worst IIP3 was -3.22 dBm (fast_cold, 8 pF) and the worst NF
       2.67 dB before any extraction, with the loop already near an ideal
       termination.
     - medium
     - Ic1 raised to 6.6 mA with the input network unchanged. Larger Le,
       larger Cx and a flatter bias law were run and cost more NF than they
       gave in IIP3 (design notes, worst-corner IIP3).
     - iip3 and noise at every corner; the README gives the worst IIP3
       less three typical sigmas; the crossings table in the design notes.
   * - C4
     - The extraction is capacitance only, so the base and emitter buses of
       the array add to rB and rE without showing in any run.
     - medium
     - The bus resistance was estimated from the drawn geometry (about
       0.35 ohm on each bus) and the buses were widened to reach it.
     - noise and iip3 run once with the bus resistors added to the schematic
       (design notes, bus resistance outside the extraction).
