Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner with real loads, and the first whole
circuit was reviewed again block by block from its runs (cases C1 to C4).
The drawn core, the model and the datasheet were then rerun and read, with
an ideal test branch at the base that moves only its termination at 2w
(cases D1 to D8). The landed network was rerun once more with the base as it
sits on a chip (cases E1 to E3). Before the MOS blocks were drawn, the
sign-off's run time and the first command were measured on clean clones
(cases F1, F3 and F4). The datasheet was then read against the
surroundings that a user gives the macro on a chip, with copies of three
bench decks (case G1). Each finding below was fixed, and the last
column names the bench, test or run that now shows the case. Run A is the
whole sign-off run before the pads, and run B the one that the README's
results table came from before the MOS blocks were drawn; run F, the
clean-clone ``.ci/run`` of 5396843 with all four blocks extracted, is the
one that it comes from now. A finding whose part is not built yet (D9) is
listed in ``signoff/pending`` and is not in this table, nor is F2, the
model's missing term at slow_hot, which is listed there too.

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
       -45 to -25 dBm at typical; in run A the neighbour slopes read 2.86
       to 3.00 dB/dB.
   * - R7
     - The model's open-base avalanche limit is 1.50 V at fast_hot, below a
       collector peak of about 1.55 V at the fast corners.
     - high
     - The peak is held by the gain row, and the base's termination keeps
       avalanche negligible. With two tones of -25 dBm Q1's avalanche
       current is at most 13% of its avalanche-free base current and raises
       Ic1 by at most 0.25%, because the loop feeds the base from about
       89 ohm. The 1.45 V budget is withdrawn (E3).
     - ``stress`` (vce_peak_v, ib_tones_ua, ib_idle_ua, ic1_tones_ma,
       ic1_idle_ma) at fast_cold and fast_hot with both ports, and its decks
       run by hand with avalanche off (design notes, collector peak).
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
     - ``cz_left_out`` (loop phase margin) and ``xn2_pair_on_nsrc1``
       (gain) in ``signoff/zamterm.toml``, ``rq_half_length`` in
       ``signoff/lna_core.toml`` (core gain) and ``xra_double_length`` in
       ``signoff/bypass.toml`` (the arm's resistance).
   * - R12
     - Fine steps throughout made the job bench the longest run, not the
       two-tone.
     - medium
     - The job bench caps its step at 1 ns and lets the truncation-error
       control refine it while the tone is on, and it is listed first. The
       two-tone benches hold fixed steps (now 35.5 ps for iip3, resbias
       and the model's two-tone) because their tones are on throughout.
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
   * - D1
     - The loop had brought the base near its ideal termination at the
       difference frequency, so the 2w term of equation 2 set IIP3, and the
       base saw about 2.8 + j52 ohm at 1.76 GHz (Lg in series with the
       port), near the worst point. IIP3 at typical was +0.24 dBm against
       the +2 dBm stretch row.
     - high
     - A 0.75 pF MIM (Csh) from the base to ground inside lna_core, with Lg
       10 nH, Le 1.3 nH and Cx 2.44 pF chosen again around it. Csh
       resonates Lg and the port above 1.84 GHz at every corner, so the
       base sees a high inductive termination at 2w. The candidates were
       searched with the model on the worst of the five corners and both
       ports (design notes, second-harmonic termination).
     - ``iip3`` and ``iip3_spread`` at every corner and both ports, the
       stretch row ``iip3_typ_stretch`` and the printed aims
       ``iip3_aim_typ`` and ``iip3_aim_corners``, run A.
   * - D2
     - With the 2w term small, the loop's termination at the hot corners
       (about 217 ohm at 900 kHz and up to 398 ohm near 13 MHz at slow_hot)
       against the port's at 45 MHz splits the two spacings. With the 2w
       term nulled the model put the spread at slow_hot at 6.3 dB.
     - high
     - The low-gain switch three times wider, Rd 40 ohm, the amplifier's
       tail and pair doubled with Rs of 300 ohm, Rx 600 ohm, Cz 25 pF and
       Cbig 55 pF, and rep_c held low in power-down. The base now sees
       101 ohm at 900 kHz and at most 164 ohm up to 45 MHz at slow_hot, and
       the model's spread with the 2w term nulled is at most 1.18 dB. With
       the clean band element of the ``second`` bench holding 2w at
       200 + j100 ohm at slow_hot (10 pF port), the transistors read
       +4.04 dBm at 900 kHz and +3.65 dBm at 45 MHz, a spread of 0.39 dB.
     - ``iip3_spread`` at every corner and both ports, run A; the model's
       spacing sweep at typ and slow_hot (``make model``,
       ``doc/model_spacing.png``); ``loop`` at every corner, both ports
       and both modes, run A; the ``second`` bench at slow_hot (design
       notes, base termination at the difference frequency).
   * - D3
     - Near a 2w null IM3 falls toward -94 dBc at -35 dBm tones and
       -114 dBc at -45 dBm, while the benches' floor had been measured on
       the port model alone, not on the circuit.
     - high
     - Every two-tone bench (iip3, resbias, lgiip3, sweep and the model's
       own two-tone) prints the circuit's own floor from the half bins of
       its last windows beside IM3 and fails a run where IM3 lies less than
       20 dB above it. The sweep also reruns its levels at half the step
       and refuses its figure where the change of the lowest level lies
       less than 20 dB under IM3 (design notes, two-tone floors of the
       circuit and of the level sweep).
     - The printed ``im3_*_dbc`` and ``floor_*_dbc`` of iip3, resbias,
       lgiip3, sweep and model in run A, at every corner that each runs.
   * - D4
     - The model had been held to the transistors at one 2w termination,
       and near a cancellation a few percent of error in g2 squared times
       k(2w) moves IIP3 by decibels.
     - medium
     - The ``second`` bench moves the 2w termination alone with an ideal
       test element in the bench, measures it in the same run, and runs the
       transistor two-tone and the model at that point. ``make model``
       puts its points on the model's map and records the worst
       disagreement. The model holds within 0.2 dB at typ and fails at
       fast_cold near its predicted null (10.65 dB at 350 + j0 ohm, 8 pF),
       so it guides the network at typ alone and never stands for a
       worst-corner figure.
     - ``make model`` (``doc/model_second.csv`` and
       ``doc/model_second_map.png``); ``model_agreement`` at every corner,
       run A.
   * - D5
     - The extraction of lna_core is capacitance only, so the drawn base
       and emitter buses (estimated at 0.33 and 0.37 ohm) were in no bench,
       and the replica ballast was sized to the simulated drops.
     - medium
     - The ``core_buses`` bench part carries both resistances between the
       pins and the coils in every bench, with the geometry basis beside
       it. The replica ballast was resized for them and for the 1.3 nH
       emitter coil (strips of 2.04 um, about 1.9 ohm).
     - Every bench of ``signoff/zamterm.toml``, run A; ``bias_tracking``
       (0.95 to 1.05) at every corner with the bus resistors in.
   * - D6
     - The 45 MHz pair mixes at 1.715 and 1.805 GHz, where a network tuned
       for the 900 kHz peak at 1.76 GHz is detuned, so the 45 MHz figure
       falls and the spread fails.
     - high
     - The network was chosen on the worse of the two spacings, both ports
       and the five corners, with the model taking the candidate's own
       Z(f) over 1.6 to 1.9 GHz. A resonance that falls between the two
       products was refused, and Csh was cut from 0.85 to 0.75 pF when the
       spread at slow_hot with the 10 pF port read 2.16 dB.
     - ``iip3`` and ``iip3_spread`` at every corner and both ports, run A;
       the model bench with both ports.
   * - D7
     - The review's test branch shorted the base at 45 MHz and
       series-resonated near 858 MHz on a tone, and a swept series inductor
       would short the base at DC.
     - medium
     - The ``second`` bench's element is passive and lossless, prints its
       impedance at the spacing, both tones, both IM3 products, 2f1, f1+f2
       and 2f2, and refuses a run where it is less than 20 times the
       base's own anywhere but the 2f frequencies. A band element confined
       to about 1.6 to 1.9 GHz serves the 45 MHz pair.
     - ``tests/test_second.py`` (refusal at 20 times, the near element
       refusing the far pair); the refused and run points in
       ``doc/model_second.csv`` from ``make model``.
   * - D8
     - A shunt part at the base moves the low-gain match toward its -6 dB
       row, and the emitter MIM's rule read the wrong way round.
     - high
     - The low-gain arm was raised to 35 ohm (rppd 2.4 um) and the emitter
       MIM tuned to the 1.3 nH coil at 4 x 6.9 pF, by the rule
       C = 36 pF nH / Le. Every attempt's table in the design notes has the
       low-gain S11 and gain at the five corners.
     - ``low_gain`` and ``low_gain_s11`` at every corner, run A.
   * - E1
     - The two-tone step overstates IIP3 near the 2w resonance. The iip3
       deck at typ with the 10 pF port read +4.72, +4.42 and +4.29 dBm at
       28.4, 14.2 and 7.1 ps, and the half-bin floors cannot see it,
       because the error is periodic.
     - high
     - iip3 and resbias, and the transistor two-tones of the model and
       second benches, run each pair again at half the step to the end of
       the first window and extrapolate to zero step. They run at fixed
       steps under reltol=1e-6, and post refuses a run whose steps are not
       fixed. lgiip3 runs at 17.75 ps under reltol=1e-7. The level sweep
       runs every level at 28.4 ps and again at 14.2 ps to the end of the
       first window under reltol=1e-7 vntol=1e-10, and fits
       the levels moved to zero step. Every such
       bench prints what its step alone would have overstated.
     - ``make stepcheck`` at the step, half and a quarter of it: iip3 at
       typ (both ports) and fast_cold (8 pF), resbias at typ, lgiip3 at typ
       and slow_hot, and the sweep at typ (design notes, step error of the
       two-tone benches); ``step_error_*`` in run B.
   * - E2
     - The base pin's pad, ESD diodes and bond wire were in no bench, and
       0.2 pF from the base pin to ground took the spread at typ with the
       10 pF port to 3.93 dB.
     - high
     - Every off-chip pin carries the PDK's 2 kV ESD pair and 30 fF of pad
       metal in every bench, the coils count the bond wire, and the base
       pin's capacitance besides its diodes is stated as 20 to 140 fF. Csh
       was cut to 0.65 pF so that the whole range holds the spread and
       stretch rows.
     - Run B at 80 fF, and iip3, sparam and job at 20 and 140 fF at every
       corner with both ports (design notes, second-harmonic network with
       the base pad).
   * - E3
     - The collector peak of 1.541 V (fast_hot) and 1.550 V (fast_cold)
       lies above the 1.45 V budget that R7 recorded.
     - medium
     - The budget is withdrawn, and R7 now rests on avalanche being
       negligible with the base's real termination (R7).
     - ``stress`` (ib_tones_ua, ib_idle_ua, ic1_tones_ma, ic1_idle_ma) at
       fast_cold and fast_hot in run B, and its decks run by hand with
       avalanche off (design notes, collector peak against its budget).
   * - F1
     - The clean-clone ``.ci/run`` took 26.3 minutes on 8 cores before any
       MOS block was drawn (182 CPU-minutes, of which iip3 5934, model 1754
       and lgiip3 1372 CPU-seconds), and 1989 s with the four blocks
       extracted, over the 30 minutes that CI is allowed. On 2 cores its
       14 000 bench-seconds alone would take about two hours, the hard
       limit.
     - high
     - The project's IIP3 mismatch row runs the 900 kHz pair alone. iip3,
       resbias and the model's two-tone run at 35.5 ps and again at
       17.75 ps, and lgiip3 at 17.75 ps, each shown by ``make stepcheck``
       to move no figure by 0.1 dB at a quarter of the step. The
       extraction's dummies with every terminal on one net are left out,
       the long project rows start first, and the Irep fault fails the
       gain row, so no row reads the volterra bench.
     - The clean-clone ``.ci/run`` time of run F in the README, with the
       bench table that ``.ci/run`` prints (design notes, sign-off run
       time with the drawn blocks).
   * - F4
     - ``make typ`` called ``signoff sim`` once a bench, twelve times in a
       row, and took 28.8 minutes on a fresh clone.
     - medium
     - ``make typ`` runs every bench that a row reads in one ``signoff
       sim`` call on all of the machine's cores.
     - The README's time for ``make typ`` on a clean clone with an empty
       HOME.
   * - F3
     - The README's results table came from run B, which ended in SIGNOFF
       FAIL, with two rows taken from another run.
     - low
     - The README's and the datasheet's tables come from run F, one
       clean-clone ``.ci/run`` that ended in SIGNOFF PASS, which they name.
     - The README's run list and ``doc/characteristics.rst``, generated
       from run F's values.
   * - G1
     - The datasheet omitted the vcc tie to Ld (0.5 nH costs 2.9 dB at
       typ), iref's voltage and the high-gain tone limit (-20 dBm peaks
       1.73 V at fast_cold).
     - medium
     - Stated in the datasheet and README.
     - Design notes, datasheet surroundings.
