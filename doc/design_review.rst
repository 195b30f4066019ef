Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only. Each row
below is a fault that was shown with a concrete case, the fix that went into the plan or the
circuit, and the test or signoff run that now covers it. Rows R1 to R12 come from the first review
of the plan and rows S1 to S4 from a second reading of the revised plan. Rows C1 to C6 come from a
review of the first transistor circuit, which reran it and probed its nodes; the figures in them
are from the schematic. Rows M1 to M3 and L1 to L3 are cases met while the model, the sequencer
and its flow were built, each with a run that showed it. Rows D1 to D7 come from a review of the
drawn core and the model, which reran the landed project and probed the D nodes, and rows V1 to V7
from a review of the revision that holds the D nodes still. Rows B1 to B4 are cases met while
mean_loop and bias_mirror were drawn, each with the run that showed it. Rows U1 and U2 are cases
that runs outside the sign-off's sequences and corners showed afterwards. Severity is "serious" when a row of the
specification would fail, and "minor" when only margin is lost.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-up with Cz discharged. A sub-microampere OTA tail slews the trim for 3 to 44 us,
       far beyond the 400-period settle.
     - serious
     - RST holds GATE at VBIAS and a boosted reset amplifier sets the loop (see S1), and every
       bench starts with RST high. RST must stay high for at least 120 periods after the supplies
       settle (see U1), not the 20 first planned (see the design notes).
     - ``startup`` at every corner, and the settle of every transient bench.
   * - R2
     - The greedy encoder on an ideal pump at ss gives a spectral floor of about 21 to 27 dB.
     - serious
     - A seeded dither wholly inside 27 to 39 MHz is added to the target, the tone phases are
       fixed in ``tests/cases/burst.toml``, and the encoder stays greedy.
     - ``tests/test_encoder.py`` (the Python encoder on ideal slopes: 30.4 dB with the dither,
       23.3 dB without); the ``spectral_floor`` row once the model exists.
   * - R3
     - Independent random codes walk the gate out of 0.6 to 1.2 V in about two periods.
     - serious
     - The mean stream follows each random code by its negation, and the measurement refuses a
       gate outside 0.55 to 1.25 V.
     - ``mean_hold``; ``test_mean_offset_known_answer_and_range``.
   * - R4
     - A differential trim pair has no common mode that serves both 1.62 V at ss and ff.
     - serious
     - A single-ended trim driven by VCTL (see S3 for its final form).
     - ``loop_phase_margin``, ``loop_crossover`` and ``mean_hold`` at every corner.
   * - R5
     - A 0.3 pF transmit gate changes by 95 to 180 fF across its threshold, which moves the
       reversal step by 0.24 to 0.34 unit.
     - serious
     - The transmit device is 40 um by 0.5 um. Its gate is 54 to 70 fF and changes by at most
       17 fF over 0.55 to 1.25 V (``benches/blocks/tx_stage.sp`` on the schematic at tt, ss and
       ff).
     - ``edge_fidelity``, ``slope_set``.
   * - R6
     - The edge bench spans 14 units, 0.55 to 1.25 V, outside the first headroom budget.
     - serious
     - The headroom budget covers 0.55 to 1.25 V at ss and 1.62 V with about 0.12 V of Vdsat per
       stacked device.
     - ``edge_fidelity`` at ss; ``benches/blocks/pump_core.sp`` output-current droop over that range.
   * - R7
     - CLK-to-switch latency of about 0.85 ns at ss makes steps taken between clock edges wrong
       by 2.4 units on a reversal.
     - serious
     - Sample instants are the switching instants found from each run's gate waveform.
     - ``test_latency_found_from_the_gate``, ``test_sampling_at_the_clock_edge_would_be_wrong``;
       every transient bench prints ``latency_ns``.
   * - R8
     - A dead or half-gain pump passes the waveform row, because the fitted unit slope shrinks
       with it.
     - serious
     - No figure when the fitted unit step lies outside 50 mV +-25%.
     - ``test_flat_half_and_double_gain_gates_give_no_figure``,
       ``test_missing_code_and_half_gain_fail``.
   * - R9
     - ff at 85 C with the trim 0.8 unit off centre gives 49 deg.
     - minor
     - fz = fc/5, fp = 6 fc, mirror pole at least 12 fc, systematic imbalance within 0.4 unit.
     - ``loop_phase_margin`` and ``loop_crossover`` at every corner.
   * - R10
     - A swapped OTA reads as a large phase margin.
     - minor
     - The loop measurement refuses a loop that is not negative at the bottom of its sweep.
       Every integrator in the real loop has a finite DC gain, so there the loop gain
       T = -returned/injected is real and positive, and it falls through the -180 deg of the
       double integrator only above the OTA and gate poles. Note that with the slew assist of S1
       the planted swap is held by the assist at a large error and reads 47 to 51 deg, below the
       55 deg row, rather than being refused.
     - ``test_inverted_loop_gives_no_margin``; the planted fault ``loop_polarity``.
   * - R11
     - The loop also strips the encoder's low-frequency error, so its share of the waveform error
       is 6 to 9 mV, not 3 mV.
     - minor
     - The waveform budget carries 9 mV for the loop.
     - ``waveform_typical``.
   * - R12
     - About 235 MOSFETs, not 150, so the CPU budget was short.
     - minor
     - Benches start from the RST preset and are short. The transient step is capped at 50 ps,
       which gave the same slope errors as 20 ps to within 0.005 unit and a quarter of the CPU
       time (slopes bench at tt on the first-cut schematic). The burst takes about 3.5 CPU
       minutes at tt, and the whole sign-off run about 26 minutes on 8 cores.
     - The wall time printed by ``.ci/run``.
   * - S1
     - A preset of VCTL to VREF leaves up to 0.4 unit of imbalance, so GATE drifts 20 mV a period
       after release while the loop slews for microseconds.
     - serious
     - During RST the idle codes keep running, GATE is held to VBIAS through about 7 kohm of
       resistor and lvt switches so the imbalance shows as a voltage, and a boosted reset
       amplifier drives the Cz node to the array's real balance before release. After release a
       degenerated slew-assist pair, silent within about 100 mV of balance, moves VCTL by up to
       0.5 uA so that a residual imbalance cannot walk the gate out of range.
     - ``startup`` and ``reset_recovery`` at every corner, ``benches/blocks/mean_loop.sp`` with
       +-0.4 unit of imbalance.
   * - S2
     - The loop bench half-opens every switch pair, which loads GATE with about 70 kohm and reads
       the margin some 45 deg high.
     - serious
     - The loop bench steers every pair fully with static code 3, a bench source draws the surplus
       unit, and the measurement refuses a gate output resistance under 1 Mohm.
     - ``loop`` bench (prints ``gate_mohm``); ``test_loop_bench_figures_and_refusals``.
   * - S3
     - A degenerated trim sink at GATE drops more than 0.55 V at 2 i0, so full trim is lost when
       GATE is low.
     - serious
     - VCTL is converted to current in a separate degenerated branch and mirrored into an
       undegenerated cascode trim sink.
     - The project's own rows ``trim_reaches_zero`` and ``trim_reaches_two`` (``benches/trim.sp``,
       gate at 0.55 and 1.25 V, VCTL at 0.35 V and VDD - 0.35 V), and ``mean_hold``.
   * - S4
     - After a 20-period RST, Cz has charged only 12% of the way through Rz, and VCTL falls back
       on release.
     - serious
     - An RST switch bypasses Rz, so the reset amplifier sets Cz itself. It drives VCTL, and the
       few kohm of the bypass in series with Cz give the reset loop a zero (design notes, "Reset
       loop without a zero").
     - ``startup`` (supplies ramped, every node from 0 V, RST released 60 periods after the ramp)
       and the project's own row ``reset_recovery`` (a 60-period RST pulse from the operating point
       that a static +7 code leaves with RST low). No trim setting takes seven units, so VCTL
       starts on a rail at tt, ss and ff.
   * - C1
     - The net slope follows the gate level. In the edges bench at ss the +7 slope fell from 7.64
       units at 0.6 V to 6.72 at 1.2 V and the -7 slope grew from 6.84 to 7.45, so edge_fidelity
       read -0.25 and +0.38 unit.
     - serious
     - Measured causes and fixes (see the design notes, "Slopes that follow the gate level"): the
       loop's low-passes loaded GATE as 73 kohm (now 550 kohm and 1.1 Mohm), VBPC followed GATE by
       22 mV (now 6.8 pF of MOS capacitance to VDD, 3.9 mV), the reset amplifier's input followed
       GATE (now switched in only during RST), and the source cascode ran short of Vds at the top
       at ss (now 80/0.5 under 40/0.5). The D-node capacitance, seen only while the on switch is
       in triode, still weakens the -7 slope low in the range by about 0.3 unit, so the three
       levels are not yet within +-0.1 unit of each other.
     - Block bench ``levels`` at tt, ss and ff; ``edge_fidelity`` at ss (-0.084 and +0.070 unit
       with pump_core extracted, in the CI run of 91a8961); the waveform and slope-set rows.
   * - C2
     - reset_recovery started from a static +1 code, which the trim absorbs at ff, so no railed
       start was shown there.
     - serious
     - The bench starts from a static +7 code, which no trim setting absorbs, so VCTL starts on a
       rail at every corner (0 V at tt and VDD at ss and ff in the operating point on the
       schematic).
     - ``reset_recovery`` at tt, ss and ff.
   * - C3
     - The schematic sign-off alone took 226 CPU minutes, before the extracted core, the model and
       the flow.
     - serious
     - Transient benches use KLU and reltol 2e-3, and the mean-offset benches a 500 ps step. The
       slope benches measure one round after a 64-period settle, the edges bench a window after a
       100-period settle and the mean bench a 100-period window after its settle, and the start-up
       bench runs the sequencer's mapped cells in Icarus. The outer dummy rows of the sink array keep
       only the devices facing the array (140 extracted devices against 167), and the
       configurations run side by side.
       Each change was checked against the figures at tt, ss and ff (design notes, "Benches").
       The ``.ci/run`` of 91a8961 took 23.2 minutes and 169 CPU minutes, against 41.4 and 263 for
       f4495e7. One hour earlier the same machine took 1.5 to 1.7 times as long per burst run
       (32.1 minutes for 9f9d092, with a longer mean bench), and the model and the flow have about
       30 CPU minutes left under 200.
     - The wall and CPU time printed by ``.ci/run``; the datasheet's CPU table.
   * - C4
     - trim_reaches_zero missed at ff (0.154 unit at VCTL = 0.35 V).
     - minor
     - A 1.2 gain trim mirror with a 0.2 i0 offset sink, and Rz lowered to keep the crossover.
     - ``trim_reaches_zero`` and ``trim_reaches_two`` at tt, ss and ff.
   * - C5
     - Datasheet block figures came from benches with ideal stand-ins for neighbouring blocks.
     - minor
     - Each block figure in the datasheet names the stand-ins of its bench.
     - The datasheet's block table.
   * - C6
     - OTA DC gain 39.3 dB and offset 11.2 mV at 3 sigma against the plan's 40 dB and 10 mV.
     - minor
     - None. The OTA was not changed by C1. The block AC bench now reads 39.3 to 43.7 dB and
       3.43 mV sigma (10.3 mV at 3 sigma) over 10 fixed-seed samples at tt, and the rows these
       lines serve (mean hold and its mismatch run, loop margin) are met.
     - ``benches/blocks/mean_loop_ac.sp`` with 10 samples; ``mean_hold_mismatch``.
   * - M1
     - The model bench at ff: 14.0 mV RMS against the transistor burst, against 10 mV. The
       burst's own periods carry about 0.011 unit less charge than the code-pair table gives for
       the same pairs, and the transistor's VCTL sits 6 mV lower than the model's.
     - serious
     - None yet. Five attempts are recorded in the design notes (section Model), and the row is
       on the pending list with its figure. It is met at tt (4.9 mV) and ss (3.7 mV), all three
       in the ``.ci/run`` of ee8a61a.
     - ``model_agreement`` at tt, ss and ff.
   * - M2
     - With the code pairs taken from one circuit, the model floor at tt moved between 26.6, 29.2
       and 28.8 dB with the circuit's seed, and single pairs between circuits by up to 0.35 unit.
       The floor row would have passed or failed on the circuit drawn.
     - serious
     - Three circuits of different seeds in one run, each pair averaged over them.
     - ``spectral_floor`` at ss; ``tests/test_model.py`` (every pair in each circuit).
   * - M3
     - A model that forced the gate to VBIAS during RST started the burst 30 mV above the
       transistor at ff, whose gate ends RST on the low point of the idle triangle.
     - serious
     - The model pulls the gate through the measured hold conductance towards the reset
       amplifier's level and steps VCTL by the measured release step.
     - ``model_agreement``; ``test_reset_parameters_known_answer``.
   * - L1
     - The first sequencer reset its code and pair registers from the raw reset input, so a
       release near a falling edge could leave them out of step for one period.
     - minor
     - Every register but the synchroniser is reset from the synchronised reset, which holds
       code 3 for two more edges.
     - ``logic_bench`` (idle pairs from the release on) and ``logic_reset``.
   * - L2
     - The stock flow mapped the registers that reset to one onto set flip-flops behind a clock
       inverter, which missed setup at the slow corner by 1.09 ns (a flow run while ``flow/`` was
       set up, 2026-12-21).
     - serious
     - Those cells are kept out (``flow/config.mk``), so reset flip-flops with inverters on D and
       Q are used.
     - ``flow_slack``.
   * - L3
     - Measured from the sequencer's clock pin, its outputs miss the 1.0 ns setup window of the
       pump's latches by 0.3 ns at the slow corner, because its clock tree takes 0.52 to 0.65 ns
       (the same flow runs).
     - serious
     - The port budgets count from the registers' mean clock arrival, and the datasheet asks
       for the pump's CLK to come from the same tree. The clock-pin case is not judged.
     - ``flow_slack`` (from the mean clock arrival); the datasheet's sequencer section.
   * - D1
     - A burst that follows RST sagged 142 mV below VBIAS at ff (38 mV at tt) over periods 100 to
       200 and took about 400 periods to recover (model bench's transistor burst on 6cea0d4). The
       D node of a bit that turned on dumped C_D (V_Doff - V_GATE) into the gate, and the idle pair
       toggles more bits than a burst.
     - serious
     - Saturated steering pairs on a tracked VSWH (design notes, "D nodes that followed the
       switches and the gate"). Weighted over the burst, its code pairs now carry +0.003, +0.011
       and +0.001 unit against the idle pair at tt, ss and ff (pair tables of the model bench), and
       the early window reads 11.6, 9.3 and 32.8 mV in the ``.ci/run`` of 34dbd22.
     - ``burst_early_typical`` and ``burst_early_corners`` on the burst run, with ``sag_mv``
       printed beside them.
   * - D2
     - The -7 slope spread 0.45 unit at tt and 0.58 at ff over 0.6 to 1.2 V of gate (levels bench,
       core extracted), because the on switch in triode let its D node follow GATE.
     - serious
     - As D1. The -7 spread is 0.11, 0.07 and 0.17 unit at tt, ss and ff in the ``.ci/run`` of
       34dbd22. The +7 slope, which no D node touches, still spreads 0.23 unit at ss from the
       source cascodes' drains, the transmit gate and the loop's input resistors, after narrower
       source cascodes (design notes, "The +7 slope against the gate level").
     - ``level_spread`` at every corner, on the pending list at ss.
   * - D3
     - model_agreement missed at ff (14.0 mV RMS) because of D1.
     - serious
     - D1's cure, which brings it to 3.9, 4.7 and 4.7 mV at tt, ss and ff in the ``.ci/run`` of
       34dbd22. The model bench also copies the run's ngspice settings now, which it had shadowed
       with its own (design notes, "Model bench's ngspice settings").
     - ``model_agreement`` at tt, ss and ff.
   * - D4
     - The same commit's CI took 39 minutes and 231 CPU minutes on another machine.
     - minor
     - New rows use the burst run that CI already makes, the levels bench (3 runs), the edges bench
       at two more corners and short AC benches, about 18 CPU minutes in all. The ``.ci/run`` of
       34dbd22 took 44.5 minutes and 272 CPU minutes on 8 cores (that of d6e6ef0 48.2 and 298), on a machine that ran the former
       circuit's slopes bench at half the speed of its own record. The model bench now runs its
       transistor burst beside its characterisation and the drawn blocks' configurations start
       when the IP's reaches its faults, and the ``.ci/run`` of 8eb6ad7 took 37.1 minutes and
       253.6 CPU minutes. With mean_loop and bias_mirror drawn, the ``.ci/run`` of 196c5e7 took
       44.8 minutes and 316.6 CPU minutes. With the cheaper benches of C3 the ``.ci/run`` of
       f286ab1 took 40.7 minutes and 282.4 CPU minutes, that of ad93bc0 43.6 and 294.0 and that of
       3347daa, with the same benches, 45.6 and 324.7, while
       their burst bench, changed only in its tolerance, took 1.2 to 1.6 times as long as in the
       run of 196c5e7. Not mended: the 30 minutes that CI aims at were missed on this machine in all
       seven runs (design notes, "Sign-off time after the still D nodes").
     - The times that ``.ci/run`` prints.
   * - D5
     - No bench shows a short pulse after idle, an apodized pulse or a pulse and its inverse.
     - minor
     - None yet. Pulse inversion and apodization are later work, now that D1 is cured.
     - Not covered.
   * - D6
     - ``make burst`` labelled its plot "schematic" although pump_core runs extracted.
     - minor
     - The Makefile labels it "pump_core extracted", and ``nampulse.plot`` requires a label.
     - Reading the PNG of ``make burst``.
   * - D7
     - The reset loop's stability was not shown.
     - serious
     - An AC bench with RST high, broken at VCTL, with the trim input's load on the returned side.
     - ``reset_loop_phase_margin`` at every corner.
   * - V1
     - A replica with its drain at VDD leaves the on-side D node 39 to 61 mV away from it at
       L = 0.15 um.
     - serious
     - The switches are 1.5/0.3, so a finger's source moves 24 mV over the gate range and 10 mV
       more with its drain at VDD. The replica is a diode, whose Vds sits about 0.2 V above an on
       switch's at mid gate. No common-gate device was added, because the off side's D level is
       within 15 mV of the on side's.
     - ``level_spread``, ``burst_early_corners``; pair table of the model bench.
   * - V2
     - A replica finger of another width bin does not track the bits.
     - serious
     - Every switch is built from the replica's own 1.5/0.3 lvt finger.
     - ``level_spread`` at every corner.
   * - V3
     - Standard-Vt switches need VSWH up to 1.5 V at ss.
     - serious
     - lvt switches, VSWH 1.10 to 1.24 V, from a PMOS pass regulator with its own bench.
     - ``vswh_loop_phase_margin`` at every corner.
   * - V4
     - RST could end before VSWH settles.
     - serious
     - None needed. In the start-up bench VSWH is within 20 mV of its final level 338 ns (ff) and
       353 ns (ss) after the supply ramp begins, 36 periods before RST falls at 531 ns
       (``signoff sim`` runs with VSWH saved).
     - ``startup`` at every corner.
   * - V5
     - The VSWH load was undercounted.
     - minor
     - The regulator carries 22 to 52 uA over the drivers' range, and its decoupling holds the
       ripple to 22.6, 23.0 and 24.5 mV peak to peak at tt, ss and ff in the burst. The burst bench prints ``vswh_v`` and
       ``vswh_ripple_mv``.
     - The burst run's printed figures.
   * - V6
     - A common-gate device at the wrong level swaps the sag for a rise.
     - serious
     - Not built, because saturated switches leave no dump to move.
     - ``burst_early_corners``.
   * - V7
     - The dump level alone trades the reversal error at ff.
     - serious
     - The D nodes no longer move, and the reversal is held at every corner.
     - ``edge_fidelity_corners`` at tt, ss and ff.
   * - B1
     - The first drawing of mean_loop put 27.2 fF of wiring on the OTA's mirror node against a 2 fF
       estimate, and with the block extracted the loop phase margin read 54.96 deg at ff.
     - serious
     - The mirror sits directly under the input pair and its node is one metal1 bar (8.2 fF). The
       margin reads 60.2, 61.8 and 59.1 deg at tt, ss and ff (design notes, Mirror node of the
       drawn OTA).
     - ``loop_phase_margin`` with the three blocks extracted.
   * - B2
     - A planted fault that exchanges the drains of the OTA mirror's diode and output is the
       schematic with two names swapped, so LVS cannot refuse it.
     - minor
     - The planted fault moves the drain of one output finger onto the mirror node.
     - The ota_mirror_finger fault of ``signoff/mean_loop.toml``.
   * - B3
     - Two tap strips of ``layout/draw.tcl`` that abut leave 0.16 um of local interconnect between
       them, under the 0.17 um rule.
     - minor
     - ``layout/bias_mirror.tcl`` bridges such joints in local interconnect and metal1, and the
       shared helper is unchanged.
     - DRC of ``signoff/bias_mirror.toml``.
   * - B4
     - Every finger and dummy of the drawn blocks is a device of its own, so each run of the IP
       carries 56 devices more than with the two schematics.
     - minor
     - None. The CPU table of the datasheet gives the cost.
     - The CPU time of ``.ci/run``.
   * - U1
     - RST released 60 periods after a 100 ns ramp, or 66 after a 10 ns one, before the bias
       settled: the gate sat 0.5 V under VBIAS at ss.
     - serious
     - RST at least 120 periods after the supplies settle, and the sequencer holds it 128.
     - ``startup_after_reset``, ``startup_reset_minimum``, ``startup_supply_cut``.
   * - U2
     - Loop crossover 1.57 MHz at ff, 1.98 V and -10 C on the schematic.
     - serious
     - Rz from 96 to 80 kohm (design notes, Crossover at ff and cold).
     - ``loop_crossover_crossings``, ``loop_phase_margin_crossings``, crossings corner fast_cold.
