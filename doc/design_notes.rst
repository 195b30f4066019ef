Design notes
============

Each entry is a failure met while the first-cut circuits were brought up, with its cause and the
fix that went in. Figures are from the schematic, in the bench named, or else in the block bench
of the block concerned (``benches/blocks/``) at tt.

Mean loop
---------

Cz never charged during RST
   With a reset tail scaled from the 2 uA ITAIL and Cz at 9.6 pF, Cz reached only 0.38 V before
   release and GATE ran into its clamp (``benches/blocks/mean_loop.sp``, tt). The reset tail was
   raised to about 50 times ITAIL and Cz halved to 5 pF, with Rz doubled to keep Rz Cz at 0.8 us.

ITAIL slow to start
   A 120 um2 mirror gate on ITAIL took about 250 ns to charge from 2 uA at power-up. The diode and
   the tail devices were made small.

Offset of the reset amplifier
   At L = 0.5 um it had about 14 mV of systematic offset, which left 0.8 uA of trim error at
   release. L = 1 um and a 15 kohm hold resistor brought it to about 4 mV.

Leakage at ff
   An lvt PMOS at the reset amplifier's output leaked tens of nanoamperes into VCTL at 85 C, moving
   the gate operating point by 24 mV and the OTA gain to 36 dB. A standard-Vt PMOS gives 41.6 dB.

OTA offset
   With a 1/1 PMOS mirror the offset was 16 mV at 3 sigma (10 fixed-seed samples at tt). A 1/4
   mirror gives 6.4 mV, at a cost of about 5 deg of phase margin.

A 20-period RST from a DC start
   The benches start from a DC operating point with RST high and a static code, which nets one
   unit and leaves the reset loop far from the idle balance. After 20 periods VCTL and the Cz
   node were still 0.11 V apart, and GATE ran up to 1.6 V for 2 us after release, which gave a
   262 mV waveform error in the typical burst. RST is now held for 60 periods in every bench,
   after which the reset loop has settled (burst at tt: 18.4 mV).

Pump core and bias
------------------

VCTL range with a standard NMOS trim input
   A standard nfet at the V-to-I input put VCTL up to 1.43 V at ss, over its 1.27 V limit. The
   input is a wide lvt device with a shorter degeneration resistor, for Gt near 54 uS.

Trim mirror headroom
   The standard pfet's threshold of about 1.03 V left the trim input no headroom at 2 i0, so the
   trim's PMOS mirror is lvt.

Zero-current state of the bias loop
   The VBN, VBP and VBNC loop can rest with no current. A weak hvt start-up diode on VBNC was
   added.

Cascoded diode in the trim mirror
   It made Newton fail at every DC point, so the NMOS trim mirror uses a plain diode.

ITAIL too high
   The narrow copy device gave 2.46 uA through the narrow-width effect, and was narrowed to
   3.2 um. Since the unit source became 80/0.5 the copy is 8/0.5 and gives 2.18 to 2.19 uA at
   tt, ss and ff (operating point of the loop bench), which the loop figures include.

Trim left on at ff
   At VCTL = 0.35 V the trim still passed 0.154 unit at ff (``trim`` bench, schematic), while at ss
   the top end had only 0.07 unit over the 1.9 units it must reach. The cause is the lvt input
   device's spread: its replica in bias_mirror, at the same i0, reads a threshold of 0.62 V at ss
   and 0.48 V at ff and puts VREF at 0.887 V and 0.717 V (operating point on the schematic). The
   PMOS mirror now has a gain of 1.2 and a 0.2 i0 sink takes an offset off its output, so one unit
   still flows at VREF. The trim reads 0.008 unit at the bottom at ff and 2.18 units at the top at
   ss. The loop gain rose by the same 1.2, which Rz took back (see "Loop retuning").

Output resistance at GATE
   The first cut gave 0.46 Mohm at tt and 0.22 Mohm at ff over GATE 0.55 to 1.25 V
   (``benches/blocks/pump_core.sp``), under the 1 Mohm that the loop bench requires. A sweep device
   by device showed the source cells and the sink cells at low GATE setting it, and at ff and hot the
   unit sink sat in triode because VBNC left it only 0.17 V. The cascodes were lengthened to L = 1 um
   and the VBNC replica resistor was lengthened, which gives the unit sink 0.22 V at ff. The loop
   bench now reads 1.6 Mohm or more at every corner.

Reversal charge and the D nodes
   The first cut lost about 0.4 unit on the step after a -7 to +7 reversal, and this note first
   put it down to D-node charge dumped at each turn-on. That was wrong. Probing the edges bench
   at ss showed the two switching directions crossing 1 ps apart and the D nodes moving only 50 to
   100 mV at a reversal, and the first and held steps lying on one slope-against-level curve. The
   measured causes are in "Slopes that follow the gate level" below. Moving the switch pair below
   the cascodes made it worse (-1.1 unit), because the GATE-side cascode then turns fully off and
   its channel charge is rebuilt at every turn-on, so the order was kept.

VBNC kicks
   The D nodes couple into VBNC through the cascode overlap capacitance. When every bit switches
   the same way (codes 0 and 7) VBNC moved by 31 mV peak to peak, which the 10 uA bias branch
   restores only over several periods, and the slope set at ff read -0.21 unit. Two NMOS capacitors
   of about 3 pF on VBNC and two-finger cascodes with a shared drain bring it to -0.09 unit.

D-node charge in the waveform
   Lengthening the cascodes to 20/1 quadrupled the D-node capacitance. The dumped charge depends on
   the gate level at each turn-on, so it scatters the steps of the burst by about 0.07 unit (one
   sigma), they accumulate on the gate faster than the loop removes them, and the typical burst
   error rose from 18.4 to 32.1 mV. Three cascodes were compared in the typical burst: 5/0.5 gave
   18.1 mV, 10/0.5 in two fingers 20.9 mV and 10/1 in two fingers 21.1 mV. The last keeps L = 1 um
   for output resistance and is the one used. The slew assist of the mean loop added about 3 mV
   (24.3 mV), and the sign-off run reads 24.5 mV.

Slopes that follow the gate level
   The edges bench at ss read -0.25 and +0.38 unit. The block bench ``levels``
   (``benches/levels.sp``, the whole chain, local slope where the gate crosses 0.6, 0.9
   and 1.2 V inside a +-7 period) showed why: on the first-cut schematic at tt the +7 slope read
   7.37, 7.01 and 6.62 units at the three levels and the -7 slope -6.48, -6.99 and -7.33, so the
   net current fell with the gate level at both codes. Four causes were measured, each with the
   nodes probed in the same bench and the currents into GATE split with zero-volt sources in a
   copy of the schematic. Every figure in this entry is from the schematic.

   The mean loop's input low-passes (110 and 220 kohm to nodes that hold the mean) loaded GATE
   as 73 kohm above their poles. The main low-pass is now 550 kohm with no capacitor, because the
   kit's resistor puts half of its own capacitance at each end and that, with the pair, sets a
   pole near 5 MHz. The slew assist has its own 1.1 Mohm from GATE. On the same bench that took the
   +7 spread at tt from 0.75 to 0.39 unit.

   VBPC followed GATE by 22 mV peak to peak through the cascodes' gate-drain overlap, and the
   source current with it. Two PMOS capacitors of 3.4 pF from VBPC to VDD bring it to 3.9 mV.

   The reset amplifier's input device sat on GATE with its tail floating while RST was low, so it
   followed the gate as a source follower (its tail node moved 280 mV). A transmission gate now
   connects it only during RST and parks it on VBIAS otherwise. The tail node then moves 12 mV.
   The slopes moved by less than 0.02 unit, but the gate no longer sees a device that turns on
   and off with its level.

   At ss the source cascode ran short of Vds at the top of the range, and its drain capacitance
   seen from GATE grew from 97 fF at 0.6 V to 165 fF at 1.2 V (from the split currents). The unit
   source is now 80/0.5 in weak inversion and the cascode 40/0.5, so the cascode keeps about
   0.2 V at 1.25 V and 1.62 V. The bias resistor that sets the source's Vds was kept at 0.17 V,
   because 0.13 V put the source at the edge of saturation at ff and 85 C, and the gate output
   resistance in the loop bench fell to 0.64 Mohm.

   What remains is the D-node capacitance (about 100 fF for the three D nodes). While a bit is
   on, its D node follows GATE only while the on switch is in triode, which ends near 0.8 V at
   tt and 1.1 V at ff, so the -7 slope is weaker low in the range. Narrower sink cascodes (6/0.5)
   cut it by a fifth on the schematic but were not carried into the drawn core, whose placement
   is set by the 10/0.5 cells. All-lvt switches moved the break point up and read worse at ff
   (-0.154 unit in the slope set). Removing it needs switches that stay in saturation, with a
   switch drive below VDD, which is a change of the plan and is not made here. With the core
   extracted and the bias of "Cascode bias slow to start", the levels bench (block bench runs on
   7949e0a) reads spreads of 0.20 and 0.45 unit for the +7 and -7 slopes at tt, 0.25 and 0.23 at
   ss, and 0.14 and 0.58 at ff.

Edge fidelity at ss
   With the changes above the edges bench at ss reads -0.090 and +0.092 unit on the schematic.
   Earlier attempts, kept for the record: the first cut gave -0.40 and +0.40; switches below the
   cascodes gave -1.1 and +0.8 (block bench); a shared GATE-side cascode gave -0.75 and +0.23
   (block bench); 20/1 cascodes gave -0.07 and +0.28, which met the row but cost the typical burst
   11 mV; and a lower driver crossing (lvt upper stack devices) moved it by less than 0.01.

Slope set against the level of each code
   The slopes bench takes the +7 step in the upper half of the range and the -7 step in the
   lower half, so the endpoint fit sees their difference as an offset of the middle codes. Once
   the source side was flat and the D-node side was not, the middle codes read low on the
   schematic: -0.104 unit at tt and -0.125 at ff with 10/0.5 sink cascodes, -0.094 and -0.116
   with 6/0.5. The drawn core is smaller in this respect (see the results table).

Gate node above 2 pF
   The longer source cascodes added about 0.12 pF of drain on GATE, and the fitted unit step fell
   to 45.9 mV at tt. The MIM was trimmed from 29.2 to 28.2 um square, which brings it back to 49 mV.

Bias start-up
   The bias loop has a zero-current state, and with VBNC low IREF has no path. During a supply
   ramp the bench's ideal 20 uA source with its 10 Mohm drove the IREF pin to about 136 V and
   ngspice stopped on "timestep too small". The bench reference now has a compliance at VDD, as a
   reference generator on the same supply would have. A detector (an NMOS on VBN against a PMOS on
   VBP) sees the dead state, and an NMOS follower then injects current into VBNC while another
   device pulls VBPC down. The first injector, a PMOS driven straight from the detector, was coupled
   on by the ramp and overshot VBNC to 1.7 V at ff, so the detector got a small MIM and the
   injector became a follower, which cannot lift VBNC above VDD - Vth. The start-up settles VBP
   within 160 to 230 ns of the ramp and moves no bias by more than 0.1 uV afterwards.

Cascode bias slow to start
   The startup figure read 15.9, 13.4 and 18.2 mV at tt, ss and ff against +-20 mV (single runs
   at 100 ps on the circuits of 3092164, core extracted), and 42.5 mV at ff with high resistors
   and capacitors (``make crossings`` on f4495e7). A rerun of the startup bench at ff with the bias
   nodes saved showed the start-up kick holding VBPC near 0.1 V until about 40 periods after the
   supply ramp, and VBPC then charging its 6.8 pF through the i0/2 replica diode and its 34-square
   resistor with a time constant near 180 ns. At the fall of RST it stood at 0.65 V against its
   final 0.89 V, and VBNC was still 18 mV high. The reset loop had set the trim for the pump
   current of that moment, the current moved as the bias settled, and the main loop let the gate
   rise 45 mV above the bias pin and still stood 18 mV off after 400 periods. Both cascode-bias
   branches now run at 2 i0 with four times the widths and about a quarter of the resistance
   (lengths chosen so that VBPC and VBNC stay within 4.5 mV of their former operating points at
   tt, ss and ff), and the detector's pull-up is four times wider, so the kick ends about 15
   periods after the ramp at ff. VBPC now settles within RST, for about 0.1 mW more from VDD.

Bias asleep after a fast ramp
   The start-up benches released RST 86 periods after a 100 ns ramp. With RST held for the
   datasheet's former 60 periods after a 100 ns ramp, at ss the mean gate read -565, -572, -549 and
   -521 mV against VBIAS over each 100 periods after RST, and with the sequencer released as a 10
   ns ramp settled (RST 66 periods after it) -568 to -530 mV at ss and -370 to -67 mV at tt. After
   a 300 ns cut of the supplies it read -653 to -636 mV at ss. With the bias nodes saved, VBP fell
   from VDD at only i0 through the PMOS master, so it took about 35 periods with the source gates
   on it (about 4.5 pF by their area), VSWH stayed at 0 V until VBP was down, and the bias settled
   within 5 mV only 60 to 90 periods after the supplies. The reset loop could not set the trim
   before that. At ss VCTL and Cz's node stood at 1.13 and 1.18 V when RST fell, against 0.88 V
   where RST was long enough, so the trim sank too much and held the gate under its range while the
   main loop walked VCTL down by only 0.12 V in 300 periods. RST held for 100, 130, 160 or 200
   periods after a 100 ns ramp read 5.8 to 8.4 mV at ss over periods 300 to 400 after RST. We then
   let the start-up's kick pull VBP down as well, through a device of the size of the VBPC pull-
   down. On the schematic the bias settled about 25 periods earlier (VSWH within 5 mV at period 50
   against 73 after a 100 ns ramp at ss). Drawn and extracted, at ss after a 10 ns ramp, the kick
   ended at period 20 with VBNC at only 0.43 V, because the detector senses VBP, which the new
   device had pulled down itself. IREF and VBN then rose to 1.6 V, VBNC and VBPC stayed off their
   levels until period 120, and the gate left its range after RST. That device was taken out. RST
   must now stay high for 120 periods after the supplies settle, and the sequencer holds it for 128
   after its own release. RST held for 120 periods after a 100 ns ramp then read 7.9 mV at ss over
   periods 300 to 400 after RST, and the sequencer's 130 periods after a 10 ns ramp and after a 300
   ns cut read 8.0 and 8.1 mV at ss and within 0.6 and 6.4 mV of VBIAS at tt and ff (``signoff
   sim`` runs of 2026-12-22 with the three drawn blocks extracted and Rz still at 96 kohm). In the
   ``.ci/run`` of b32a7c0 the three cases read within 7.3 mV over periods 300 to 400 after RST at
   every corner, and up to 22.0 mV at ss and -28.4 mV at ff over the first 100 periods, so the
   datasheet says when after RST the mean holds.

Loop input range at ss
   At ss and -10 C the typical burst left the gate stuck near 0.45 V for 3 us. The filtered gate
   had fallen below the input range of the standard NMOS pair, its tail starved, the OTA stopped
   driving VCTL and the loop stayed open. The pair is now lvt.

Reset loop ringing
   The first reset path held GATE through about 25 kohm in all, because the hold switches were
   10 kohm at mid-rail. Its gate pole sat at 3 MHz against a reset-loop unity gain near 23 MHz, so
   it rang for hundreds of nanoseconds. Wider hold switches and a 6.6 kohm resistor bring the pole
   near 10 MHz and the unity gain near 4 MHz. The reset amplifier now drives the Cz node through a
   switch of its own that opens before its tail, so the release draws no charge from Cz.

Reset loop without a zero
   With the bias settled, the startup figure at ss still read 15.2 mV. At ss and cold the bias
   wakes about 30 periods after the ramp, the reset amplifier then slewed VCTL from 0.22 to 1.03 V
   and rang, and VCTL was still rising when RST fell, with the gate 17 mV above the bias pin. The
   amplifier drove the Cz node itself, so the reset loop was a bare integrator behind the gate
   pole. It now drives VCTL, and the few kohm of the Rz bypass switches in series with Cz give it a
   zero near its crossover. At ss VCTL settles about 20 periods after the slew with little ringing and
   ends RST within 1 mV of Cz.

Reset amplifier offset at ss
   The settled reset loop then showed the amplifier's offset. At ss the gate sat 4.7 mV above the
   bias pin at the end of RST, and the hold resistor turns that into 0.6 uA that the main loop
   must take over after release. The amplifier's PMOS mirror had 1.23 V of Vsg at ss and cold, so
   RMIR sat at 0.39 V against 0.88 V on ROUT. Mirror devices four times wider raise RMIR to
   0.48 V and bring the offset to 3.4 mV. The startup bench now reads 0.65, 9.9 and -7.8 mV at tt,
   ss and ff (single runs, core extracted, and the same in the CI run of 91a8961). The mean bench
   at ss read 8.4 mV on its 600-period form in the CI run of 9f9d092, against 5.5 mV for the
   former circuit (single run at 200 ps, core extracted), because RST now releases from this offset, where the ringing reset loop of the former
   circuit happened to release with the gate 2.1 mV below the bias pin.

Loop budget lines still missed
   In the block AC bench (``benches/blocks/mean_loop_ac.sp``, 10 fixed-seed samples at tt) the
   OTA's offset reads 11.2 mV at 3 sigma against the 10 mV budget line, and its DC gain 39.3 dB
   against 40 dB. Its mirror pole sits near 4.5 MHz, not at the 12 fc of the budget, because the
   mirror is long for a low offset. The rows these lines serve are met in the sign-off run
   (mean_hold_mismatch 8.4 mV worst, phase margin 64.8 deg worst), so they stay as they are.

Loop retuning
   With the real pump the first loop crossed at 1.35 MHz with 56 deg. Rz was lowered to 128 kohm,
   the low-pass pole raised to about 11 MHz, and Cz set for a zero near fc/5 (6.3 pF). A zero at
   fc/7 gave 68 deg but a slow tail that was still settling in the measured window of the burst.
   The larger input resistor of the low-pass (see "Slopes that follow the gate level") brought
   the pole down to about 5 MHz and, with the slew assist's filter still cascaded on it, the
   margin to 42 deg. The slew assist then got its own resistor from GATE, Rz became 96 kohm for the
   1.2 gain of the trim, and Cz 7.7 pF, and the loop bench read 62.6 to 63.2 deg and 0.92 to
   1.16 MHz at tt, ss and ff. Rz is now 80 kohm (see the next note).

Crossover at ff and cold
   The sign-off corners pair fast devices only with 85 C, and none of the first four crossings was
   fast and cold. At ff, 1.98 V and -10 C with low resistors and capacitors the loop bench on the
   schematic read 1.566 MHz and 59.1 deg, over the 1.5 MHz of the stability row (1.414 MHz with
   mean_loop extracted). The OTA's pair runs in weak inversion, so its gm grows as the temperature
   falls, and the trim gain is highest and the gate capacitance lowest with fast devices. The model
   bench's characterisation with Rz at 80 kohm reads the OTA's gm as 2.72 uS at ff and -10 C
   against 2.12 uS at ff and 85 C, the trim gain as 77.1 against 72.3 uS and the gate as 1.85 pF at
   both (``signoff sim`` at ff with ``--at temp=-10`` against the ``.ci/run`` of b32a7c0), so the
   pair's gm carries most of the rise. Over corners the gate reads 2.06, 2.27 and 1.86 pF and the
   trim gain 65.8, 59.4 and 72.3 uS at tt, ss and ff in that run. Over the twelve crossings of 1.62
   and 1.98 V, -10 and 85 C and tt, ss and ff the crossover spanned 0.751 to 1.566 MHz on the
   schematic and 0.693 to 1.414 MHz extracted, a spread of 2.3 against the row's 3, centred too
   high. Rz went from 96 to 80 kohm, which moves the whole spread down by a sixth. The same
   crossings read 0.643 to 1.337 MHz and 59.1 to 62.6 deg on the schematic and 0.595 to 1.211 MHz
   and 57.5 to 61.1 deg with mean_loop redrawn and extracted (``signoff sim`` of the loop bench
   with ``--at``, 2026-12-22). With Cz raised to 9.25 pF as well, so the zero stayed where it was,
   the schematic read 0.636 to 1.328 MHz and 61.5 to 65.4 deg, but the MIM would grow from 62 to 68
   um square, so it was left out. The model's floor at ss moved from 28.28 to 27.37 dB with Rz
   alone and to 27.46 dB with Cz too (model bench at ss with mean_loop and bias_mirror on their
   schematics, bias_mirror then still with the VBP pull-down of "Bias asleep after a fast ramp",
   which is off once the bias runs), and from 27.56 dB in the ``.ci/run`` of ad93bc0 to 26.64 dB in
   that of b32a7c0. In the ``.ci/run`` of b32a7c0 the level spread read 0.253 unit at ss against
   0.252, and 0.205 at tt against 0.199, so it now misses at tt as well. Levels runs at tt with
   reltol 1e-4 read 0.2058 against 0.2000 before the change, so the move is not the simulator's
   tolerance, while with mean_loop and that bias_mirror on their schematics the same change moved
   it from 0.1847 to 0.1842 unit. Its cause was not traced. The loop rows now hold at every
   crossing of supply and temperature in the sign-off, and the crossings configuration holds them
   at a fast and cold corner of its own.

Still D nodes
-------------

Figures in this section are from ``signoff sim`` runs on the working tree (2026-12-21), with
pump_core extracted from its layout and the other blocks on their schematics, unless an entry says
schematic. The sign-off figures are in the README.

D-node capacitance of the drawn core
   Before the change below, the D nodes of the drawn core were split by part on the netlist that
   Magic extracted from the layout script of c80f7e8 (capacitance only). Device parts are the kit's
   models at tt for the extracted sizes, with VBNC at its operating point (0.985 V) and the D node
   at 0.9 V with its bit on and 1.1 V with it off; junctions come from the extracted ad and pd, and
   the gate parts from AC runs in which only the D node is driven. Wiring is Magic's coupling
   capacitance of each D net, with the substrate counted as VSS.

   =====================================  ===========  ===========  ===========
   Part (fF, bit on / bit off)            D0           D1           D2
   =====================================  ===========  ===========  ===========
   Cascode drain junctions                5.6 / 5.2    11.2 / 10.5  22.4 / 20.9
   Cascode gate-drain overlap             4.9 / 4.9    9.7 / 9.7    19.5 / 19.4
   Switch source junctions                1.0 / 0.9    1.9 / 1.8    3.7 / 3.5
   Switch gate-source                     0.8 / 0.7    1.7 / 1.5    3.4 / 3.2
   Wiring to VSS and substrate            4.2          3.8          5.5
   Wiring to VBNC                         1.6          2.3          4.5
   Wiring to GATE                         0.5          0.7          1.2
   Wiring to other nets                   7.7          12.2         14.7
   Total                                  26.2 / 25.7  43.6 / 42.5  74.8 / 72.9
   =====================================  ===========  ===========  ===========

   The three nodes hold about 145 fF, against the 100 fF or so of the schematic. The cascodes carry
   half of it, in nearly equal parts of junction and overlap, the switches under a tenth and the
   wiring about 40%, most of it coupling to the sink drains under each D track and to the
   neighbouring D nodes. A smaller D node would therefore have helped only in proportion, so we
   made the nodes still instead.

D nodes that followed the switches and the gate
   With both switches of a pair driven between VSS and VDD, an off switch held its D node at VDD
   less one Vgs and an on switch, in triode over most of the gate range, held it near GATE. Every
   bit that turned on dumped its D node's charge into the gate, so a period's charge depended on
   the bits that toggled, and while a bit was on its D node added to the gate node. A burst after
   RST sagged by up to 142 mV at ff, the -7 slope spread over the gate range by 0.44 unit at tt
   and 0.58 at ff (levels bench on c80f7e8), and the model missed at ff.

   The pairs are now saturated. Both gates of a pair swing between VSS and VSWH, so the conducting
   switch sits with its source one Vgs below VSWH on either side, and the D node moves by only its
   DIBL as the bit turns or the gate moves. The switches are lvt fingers of 1.5/0.3 at i0 each, 2,
   4 and 8 to a bit. At L = 0.15 um a finger's source moved 54 mV over 0.55 to 1.25 V of drain and
   a further 30 mV to a drain at VDD (single-device DC runs at tt, ss and ff); at 1.5/0.3 it moves
   24 mV and 10 mV. VSWH comes from bias_mirror: one such finger at i0 as a diode above a
   19 kohm res_high_po sets a reference near 0.38 V plus one finger's Vgs, and a regulator copies
   it onto VSWH (see below). A diagnostic run with an ideal VSWH per corner (schematic) took the -7
   spread to 0.10, 0.15 and 0.19 unit at tt, ff and ss before the regulator was built (read with
   the former guard of the levels bench, below).

   Measured on the pair table of the model bench, the charge of a period against the idle pair,
   weighted by how often each pair of codes 2 to 5 occurs in the burst, is +0.003, +0.011 and
   +0.001 unit at tt, ss and ff, against about 0.1 unit less at ff for a period that toggles
   nothing before. Single pairs read from -0.018 to +0.034 unit, which is the table's own scatter
   of about 0.01 to 0.02 unit between readings of one code after different codes. In the
   ``.ci/run`` of 34dbd22 the -7 spread reads 0.11, 0.07 and 0.17 unit at tt, ss and ff (levels
   bench, after the guard below), the burst's peak error over periods 100 to 400 reads 11.6, 9.3
   and 32.8 mV against 26.0, 8.1 and 87.1 mV in the ``.ci/run`` of 6cea0d4, and model_agreement
   at ff reads 4.7 mV against 14.0 mV.

First VSWH regulator
   The first regulator loaded its pair with plain PMOS diodes and mirrored one of them onto the
   pass device. At ss and -10 C the diode's Vsg put the pair's drain at 0.41 V over a 0.38 V tail,
   so the pair sat in triode, VSWH stood 106 mV below its reference with the drivers still and
   241 mV below at 20 uA of load (DC runs of bias_mirror alone), and the D nodes fell to 0.28 V
   under the cascodes' headroom, which put the -7 spread at ss back to 0.27 unit (levels bench,
   schematic). The diodes and the pass device are now lvt, the pair is 20/0.5 for weak inversion,
   and cross-coupled halves beside the diodes double the gain without a high-impedance node. VSWH
   moves 0.85 to 1 mV per uA of load and stays within 20 mV of its reference from no load to
   30 uA. Its 13.6 pF of decoupling leaves about 25 mV of ripple in a burst at ff, and twice as
   much took the ripple to 15.7 mV but moved the burst's peak errors by under 0.5 mV, so it was not
   kept.

Switch drivers on VSWH
   With their pull-ups moved from VDD to VSWH, the standard PMOS had 1.2 V of gate drive against
   a threshold near 1 V at ss, and the switch gates rose in 255 to 267 ps (timing block bench, ss).
   The pull-ups are now lvt, which the kit offers from L = 0.35 um only, so they are 2.4 size by
   0.35 and rise in 113 to 143 ps at ss. The larger driver inputs then spread the latches' CLK to
   Q, and the bits crossed up to 31 ps apart at ss, against a few picoseconds before. Sizing the
   drivers by 2 scale + 1, scale + 3 or scale + 1 moved it only between 31 and 36 ps, and a latch
   output stage scaled with its own driver made it 52 ps, because the larger inverter loads the
   slave node. Every latch now has an output stage twice the first one's, which brings the skew to
   12, 19 and 9 ps at tt, ss and ff (three times gave 24 ps at ss). The skew does not build
   up, because each pair hands its current over at its own crossing in both directions, but a bit
   that hands over late puts a charge on the gate that depends on the code before, and that costs
   floor. At ss the model's floor reads 29.4 dB with each code's pair steps replaced by their mean
   over the code before, against 27.5 dB with the 31 ps skew and 27.7 dB with the doubled output
   stage (model bench runs at ss), so the skew is a small part of the loss, and the rest was not
   traced.

Levels bench reading the bend
   The levels bench took a crossing as late as 0.3 ns before the next switching instant and fitted
   the slope over 0.25 ns on either side of it, so a fit could reach into the bend that begins
   about 0.35 ns before the instant. At ss one -7 period crossed 0.6 V 0.33 ns before the end and
   read -75.4 V/us against -62.6 for the others, which put the -7 spread at 0.245 unit where the
   other crossings give 0.055. A crossing must now lie 0.6 ns before the next instant, as it must
   after the last one. Every levels figure in this section is from the corrected bench.

The +7 slope against the gate level
   With the D nodes still, the +7 slope (every sink steered off) still fell over the gate range,
   0.21 unit at tt and 0.25 at ss. AC runs of the gate node at ss with static codes, and a levels
   transient with the currents into GATE split by zero-volt sources (schematic), showed the node
   growing by 57 fF from 0.6 to 1.2 V. The source cascodes' drains gave 42 fF of it (19 fF of
   junction as their reverse bias falls to 0.42 V, and 23 fF of channel as the cascode, with 0.245 V
   across it, comes closer to the edge of saturation), and the transmit gate 21 fF. The mean
   loop's two input resistors pull about 1.3 uA more at 1.2 V than at 0.6 V, which costs a further
   0.06 unit. VBPC moves only 4.7 mV peak to peak and the source's DC current is flat within
   0.4 uA. The source cascodes are now 20/0.5 in two fingers, which halves their drain on GATE and
   keeps them in weak inversion, with their replicas in bias_mirror halved alike and the MIM
   28.6 um square to keep the gate node. The +7 spread at ss went from 0.245 to 0.219 unit in
   single runs, and reads 0.19, 0.23 and 0.13 unit at tt, ss and ff in the ``.ci/run`` of 34dbd22,
   after the latch change of "Switch drivers on VSWH".

Sag that remains after RST
   A burst after RST still sags, less than before. Over periods 100 to 200 the mean gate sits
   55 mV below the bias pin at ff and 22 mV at tt (``sag_mv`` of the burst bench), against 142
   and 38 mV on the former circuit. The pair table gives the burst's periods the idle pair's charge within 0.001 unit at
   ff, so toggling no longer explains it. The model, which takes the same table, reproduces the
   sag within a few millivolts. Model runs on the ff parameters of the model bench narrowed it
   down: every code's step set to its mean over the codes before it still sagged 47 mV, while the
   whole table shifted by one constant, so that the idle pair sits on the midpoint of the +7 and
   -7 steps, sagged 22 mV, as an ideal table did (20 mV). A constant charge is what the trim
   balances, so the sag at ff is mostly the balance that the reset loop leaves at release. The
   transistor's gate ends RST 5.0 mV below the bias pin at ff, which through the 7.4 kohm hold
   path is 0.67 uA (0.034 unit) that vanishes at release. At tt that term is 0.002 unit, and the
   tt sag was not explained. The early-burst rows are met, and this was not pursued further.

Gate's level spread, third attempt
   Lowering the unit source's Vds by 13% (bias resistor 7.5 to 6.5 um) to give the source cascodes
   more room at ss moved the +7 spread at ss only from 0.219 to 0.215 unit (single runs before the
   latch change), raised the -7 spread at
   ff from 0.177 to 0.192 and lowered the gate's output resistance at ff from 1.66 to 1.23 Mohm
   (loop bench), so it was not kept. The +7 spread at ss stays on the pending list with its best
   figure. What remains is the transmit gate's C(V) and the loop's input resistors (about 0.06 unit
   each) and the cascodes' remaining drain (design notes above), none of which a change inside the
   pump removes.

Drawn loop and bias
-------------------

Figures in this section are from ``signoff sim`` and ``signoff run`` on the working tree before it
was committed (2026-12-21), with pump_core, mean_loop and bias_mirror extracted from their
layouts and the other blocks on their schematics, unless an entry says otherwise.

Mirror node of the drawn OTA
   In the first drawing of mean_loop the loop phase margin read 56.3, 58.2 and 54.96 deg at tt,
   ss and ff, under the row's 55 deg at ff, against 59.9 to 61.9 deg with the schematic's wire
   estimates. The extraction put 27.2 fF of wiring on MIR (the estimate was 2 fF), 43.0 fF on VCTL
   and 4.7 fF on FILT. Diagnostic runs of the loop bench at ff, with one node's extracted
   capacitances scaled to a tenth, gave 59.3 deg for MIR, 56.6 for VCTL and 55.8 for FILT, so MIR,
   which sets the mirror pole, was the cause. The mirror now sits directly under the input pair in
   the same common-centroid order, and MIR is one metal1 bar along its gates. MIR reads 8.2 fF,
   VCTL 26.9 fF and FILT 3.0 fF, and the margin 60.2, 61.8 and 59.1 deg. About 6 fF of what is left
   on MIR is the mirror's own L = 4 gates and their bar.

Planted fault of the OTA mirror
   Exchanging the drains of the mirror's diode xm3 and output xm4 is no fault at all. The two
   devices are the same size and share their gate, so the exchanged netlist is the schematic with
   the two names swapped, and LVS matched it. The planted fault draws the second finger of xm4 with
   its drain on MIR, which leaves the diode three fingers and the output one.

Cz's node
   Magic gives the node between Rz and Cz 357 fF to VSS besides the MIM itself, 4.6% of Cz. Which
   of the node's shapes carries it was not traced. It moves the zero slightly. A diagnostic run
   without it read 54.39 deg against 54.96 at ff in the first drawing, so it was left as drawn.

Long resistors of the loop
   The four long res_high_po resistors are the generator's serpentines, each one device, with the
   length a finger trimmed until the extraction gives 1099.99, 550.02, 300.03 and 79.01 um for the
   schematic's 1100, 550, 300 and 79 um.

Masters of the bias as unit cells
   The masters and the two-unit devices of bias_mirror are drawn as the core's unit cells, so their
   finger counts and junctions in ``circuits/bias_mirror.sp`` now follow the drawing (xnc0 and xnc1
   as two fingers, xp3 as four, xpc3 and xnc2 as four, xn2 as two, with W and L unchanged). The
   start-up row of ``signoff/bias_mirror.toml`` read -0.85, +0.16 and -7.73 mV at tt, ss and ff
   with PWL sources for RST and the codes.

Device count of the drawn blocks
   The extracted mean_loop holds 57 devices (51 MOS, 4 of them dummies) against 39 in the
   schematic, and bias_mirror 76 (69 MOS, 14 of them dummies) against 38, because every finger and
   dummy is a device of its own. Every run of ``signoff/nampulse.toml`` carries those 56 devices
   more, about 12% more MOS devices than with the two blocks on their schematics.

Figures that moved with the loop and bias drawn
   Against the ``.ci/run`` of 8eb6ad7, where mean_loop and bias_mirror were on their schematics
   with estimated wire loads, the ``.ci/run`` of 196c5e7 moved three figures by more than a tenth
   of their margin. The model's RMS error rose from 3.9, 4.7 and 4.7 mV to 5.4, 7.0 and 6.6 mV at
   tt, ss and ff, and the model bench's step of VCTL when RST falls from 1.6, 7.0 and 1.0 mV to
   7.3, 16.1 and 5.0 mV. The level spread, set by the +7 slope, rose from 0.186 and 0.232 unit to
   0.204 and 0.260 at tt and ss, so it now misses at tt as well. The unit step fell 2.5% at tt
   (50.0 to 48.8 mV a period). None of the three causes was traced. Every row on these figures is still met
   except level_spread, which stays on the pending list.

Clock, latches and drivers
--------------------------

Clock net shorted to its own input
   ngspice folds case, so the port CLK of nampulse_top and the clock buffer's output net clk were
   one node, and the buffer drove its own input. The internal nets are now clk_buf and clkb_buf.

Driver fall delay at ss
   With its own input inverters the driver took 275 ps at ss against 250 ps. The cross-coupled
   NAND pair is now driven straight from the latch's Q and QB, which saves a stage (223 ps).

Skew between bits
   Bits were up to 45 ps apart at tt (90 ps at ss) because the slave's true node rose late. The
   master's complement inverter was doubled and each slave node got its own clocked keeper, so
   Q and QB switch together and the skew is a few picoseconds.

Bit 0 slower than bit 2
   With driver widths proportional to the bit weight, the fixed 5 fF of route slowed bit 0 by 10
   to 15 ps. Widths follow (scale + 5)/6 instead.

Benches
-------

Slope stream order
   With the codes run one after another (code 0 first, code 7 last) the slope set bent by up to
   0.1 unit, because the trim was still drifting after RST and the drift fell on the codes in
   order. Every round now runs every code, and only steps that follow the negated code count.

Mean stream range
   A random stream of all codes, each followed by its negation, put the gate outside 0.55 to
   1.25 V in every run, because a +-7 pair alone spans that whole range and the base of the pairs
   wanders by tens of millivolts. The stream now stops at +-5 units and orders each pair so that
   the running sum of first steps returns to zero.

RST length
   See "A 20-period RST from a DC start" above. Every bench that starts from an operating point
   holds RST for 60 periods. The start-up benches hold it from the supply ramp, for 100 periods
   from a PWL source or for the sequencer's 128 after its release (see "Bias asleep after a fast
   ramp").

Transient step size
   With a 200 ps step limit the slope errors at tt moved by 0.03 unit against a 20 ps run. A 50 ps
   limit agrees with 20 ps to within 0.005 unit and takes a quarter of the CPU time of the first
   decks, which forced 20 ps steps through their print step.

Cheaper transient settings
   The edges bench at ss was rerun with cheaper settings and compared with the 50 ps run (-0.246
   and +0.376 unit). A 100 ps step limit took about 45% less CPU but moved the step after a +7 to
   -7 reversal to -0.219 unit. With KLU, a 75 ps limit moved the other reversal to +0.402 unit,
   and bypass moved both by more than 0.08 unit. At 100 ps the slopes bench moved its worst slope
   error by 0.012 unit at tt and 0.011 unit at ss. KLU alone moved no edge, slope or burst figure
   by more than 0.007 unit or 0.15 mV, so every transient bench selects it. The mean-offset
   benches (mean, recovery and startup) average the gate over 50 to 300 periods, and at 100 ps
   they moved by under 1 mV at every corner, so they run with a 100 ps step limit.

Recovery start at ff
   The recovery bench used to start from the operating point of a static +1 code with RST low.
   At ff the trim absorbs that unit, so the loop balanced there (VCTL 0.99 V, GATE 0.90 V) and no
   railed start was shown. A static +7 code is beyond the trim at every corner. VCTL now starts
   within 13 mV of VDD at ss and ff and stays there until RST rises. At tt it starts at VDD with
   the first circuit and at 0 V with the present one, and there VCTL has risen to 0.32 V by the
   time RST rises, still below the 0.35 V at which the trim leaves zero.

Mean settle at ff
   We tried a 200-period settle on the mean bench, dropping 100 periods of the code stream so the
   measured window kept its codes. At ff the figure moved from -8.7 to -11.5 mV, more than a
   tenth of its margin. The same codes with the 300-period settle and KLU read -8.7 mV again, so
   the loop is still settling 140 periods after RST. The bench keeps its 300-period settle.
   With the reset loop mended (see "Reset loop without a zero") the settle stays, but the measured
   window is now 200 periods (300 to 500) in place of 300. The stream's first 500 codes are the
   same, and in the CI run of 9f9d092 the shorter window read within 1.2 mV of the longer one at
   tt, ss and ff and in all 10 mismatch samples, larger in magnitude in the worst cases (ff -9.78
   against -9.42 mV, sample 7 9.54 against 8.48 mV), for a sixth less CPU.
   The window is now 100 periods (see "Mean window of 100 periods").

Mean-offset benches at 200 ps
   With the core extracted we tried a 200 ps step limit on the three mean-offset benches, against
   100 ps, at tt, ss and ff. The mean figure moved by 0.61, 0.15 and 0.55 mV, the recovery figure
   by 0.008, 0.017 and 0.039 mV and the startup figure by 0.06, 0.01 and 0.03 mV, all under a
   tenth of each row's margin, for 15 to 17% less CPU a run. The three benches now run at 200 ps.
   With reltol 2e-3, 500 ps moved the mean figure by under 0.004 mV at tt and ff against 200 ps,
   for 10% less CPU (runs of the mean bench of the ``.ci/run`` of f286ab1, side by side), so the
   three benches and the drawn blocks' mean and start-up benches now run at 500 ps. The model's
   own burst stays at 200 ps, because it is read at the sample instants.

Slope set still moving in the first rounds
   The slopes bench used to average four rounds after an 80-period settle. A run of eight rounds
   at tt, with VBNC and the loop nodes saved, showed the error of code 4 at -0.079 unit in the
   first round, -0.094 in the second and -0.098 to -0.100 in the third to the eighth. Over the
   same rounds VBNC fell by 8 mV and the mean gate of each round moved from 27 mV below the bias
   pin to 34 mV above it. With the cascode bias four times faster (see "Cascode bias slow to
   start") the first three rounds in the CI run of 9f9d092 drift just as before (-0.078, -0.094 and -0.100
   unit at tt), so VBNC is not the cause. The slopes' dependence on the gate level (C1) fits the
   drift of the gate's mean, but the two were not separated. The four-round average (-0.093 unit)
   was 0.006 unit kinder than the settled slope set. The bench now runs two unmeasured rounds after
   a 64-period settle (60 of them RST) and measures the third, 164 periods in all against 212, and
   reads -0.0995 unit at tt, -0.069 at ss and -0.101 at ff with the core extracted.
   The drift has since gone (see "One round on the slopes bench").

Shorter RST on the slopes bench
   A 40-period RST in place of 60 on the slopes bench moved no slope error at tt, ss and ff by
   more than 0.0007 unit, but in the first four mismatch samples it moved them by 0.004 to 0.029
   unit, because the reset loop has not settled from the DC start in 40 periods there. Every bench
   keeps the 60-period RST of the sequencer.

Step limit of the slope benches
   Resampling a 50 ps slopes waveform onto a 100 ps grid moved the slope errors by up to 0.011
   unit at tt, as much as a run at 100 ps did (0.006 to 0.012 unit). The limit is set by reading
   the gate at the kink between two periods, not by the integration, and cubic or monotone
   interpolation did no better on the 100 ps grid. A tighter truncation tolerance with a longer
   step limit, meant to place the steps at the kinks, saved nothing: trtol=1 with 200 or 500 ps
   took the same time as 50 ps, and trtol=2 with 200 ps took 16% less but moved the errors by up
   to 0.006 unit. The slopes, edges and burst benches keep 50 ps.

Dummies of the sink array
   Every dummy is its own device in the extracted netlist, and a dummy costs as much simulation
   time as a working device. A slopes run at tt took 14% less time with the 74 dummies of the first
   drawing deleted from the netlist. The bottom dummy row now holds only cascodes, which face the
   sinks of the first working row, and the top dummy row only sinks, which face the cascodes of
   the second, so 27 devices are gone (140 in the extracted core against 167). The side columns
   keep both devices. Side by side on the same machine a slopes run at tt took 10% less time,
   the slope errors moved by at most 0.0001 unit, and DRC and LVS stay clean.

Sign-off time after the still D nodes
   The ``.ci/run`` of 34dbd22 took 44.5 minutes, over the 30 that CI aims at. Its run folders
   show the sign-off as two phases. The rows ran for 37.3 minutes with eight runs at a time, and
   then the sink_weight fault ran the model bench at ss alone for 10.2 minutes on an otherwise
   idle machine. Eight ngspice runs side by side each took 1.5 to 1.9 times as long as one run
   alone (a 100 ns slopes deck, 13 s alone against 19 to 25 s), so CPU minutes in CI run high.

   We tried three cheaper settings on the decks of that CI run, all with the core extracted.
   Device bypass (``.options bypass=1``) took 18 to 24% off the mean, startup and recovery
   benches, but at ff the mean bench's operating point failed its gmin stepping and the gate
   ran at 0.1 to 0.45 V, the recovery figure at ss moved from 8.52 to 6.42 mV, and the slope
   errors at tt moved by up to 0.03 unit, so no bench uses it. A slopes run at tt read against a
   20 ps run differs by up to 0.0085 unit at 50 ps, 0.0144 at 100 ps and 0.0126 at 200 ps, for
   128, 86 and 68 s of a 4-run batch, so the step stays at 50 ps. Reading each sample from a
   line fitted to the end of the period before it, in place of interpolating at the kink, moved
   the slope errors by up to 0.04 unit at 20 ps and still varied by 0.01 unit with the step, so
   the kink reading stays.

   Two changes were kept. The model bench runs its transistor burst beside the
   characterisation, each in its own single-threaded ngspice, so the bench and the fault that
   reruns it take as long as the burst alone. The rows of the project's own are written longest
   first (edges, recovery, levels), because the rows run in the order written. The drawn core's
   configuration starts once the IP's has reached its faults. The ``.ci/run`` of 8eb6ad7, with
   these changes and the same circuits, gave the same table in 37.1 minutes and 253.6 CPU minutes.
   Its rows ran for 31.7 minutes, eight runs at a time to the end, and the faults for 5.0 minutes,
   with the drawn core's whole sign-off (2.4 minutes) beside them. That is still over 30 minutes.

   What remains is CPU. The three start-up runs took 12.2 to 13.4 minutes each, and they were the
   last rows to finish. Side by side at tt, the same start-up deck took 720 s with the sequencer's
   cells and 199 s with PWL sources for RST and the codes in their place, at the same count of time
   points, so the sequencer's 466 transistors cost almost three quarters of each start-up run. The row
   needs the logic that acts during the start-up, so PWL sources cannot stand in for it (the
   cells later moved into Icarus, see "Sequencer in the start-up bench"). The mean bench's 13 runs
   (67 CPU minutes) and the slopes bench's 23 (54) are the other large parts, and both lengths
   are set by the settling after RST (sections Mean settle at ff and Slope set still moving in
   the first rounds).

   With mean_loop and bias_mirror drawn, the ``.ci/run`` of 196c5e7 took 44.8 minutes and 316.6
   CPU minutes, with its rows over 37.0 minutes and its faults over 7.2 minutes, the three drawn
   blocks' configurations beside them. The 56 devices of the two drawn blocks made a 100 ns
   slopes deck take 19.3 s against 17.2 s side by side, and the ``.ci/run`` of bd10b38, with the
   same circuits and benches, took 55.5 minutes an hour earlier.

   The five entries that follow, and the 500 ps step of the mean-offset benches (see "Mean-offset
   benches at 200 ps"), take the CPU down further. Each was tried on the decks of the ``.ci/run`` of
   196c5e7 (all three drawn blocks extracted) with ``signoff sim`` or ngspice alone on the working
   tree (2026-12-22), a few runs side by side, so the times compare only within one batch.

   With these changes the ``.ci/run`` of f286ab1 took 40.7 minutes and 282.4 CPU minutes (rows 32.9,
   faults 7.3) and that of ad93bc0, with the 500 ps step added, 43.6 and 294.0 (rows 34.1, faults
   8.9), both over 30 minutes. The ``.ci/run`` of 3347daa, whose circuits and benches are those of
   ad93bc0 and whose figures are the same to the last digit, took 45.6 and 324.7 (burst runs of
   15.1 to 16.4 minutes). Both ran on a slower machine than the run of 196c5e7: the burst bench,
   which only the tolerance changed, took 12.2 to 12.6 and 13.5 to 14.2 minutes a run against 10.3
   to 10.7, and the same 100-period mean deck alone took 84.5 s at 00:45, 50.1 s at 02:37 and 67.8 s
   at 03:44 on 2026-12-22. The faults are now as long as the model bench's own burst at ss (6.7
   minutes in the first of the two runs), because the drawn blocks' configurations finish beside it
   and nothing else runs.

   Most of what remains is set by the loop's settling after RST. In a mean run at ff with the loop's
   nodes saved, Cz's node moved 8.4 mV after RST with a time constant near 110 periods (1.7 and 1.3
   mV at tt and ss), close to the slow closed-loop pole that a zero at a fifth of a 1.1 MHz
   crossover gives on paper (about 105 periods), and that tail sets the 300-period settle of the
   mean and recovery benches. Running the mean stream itself during RST, so that the reset loop
   would settle on it, left Cz's node 25 mV off at ff, so that attempt was dropped.

Simulator tolerance
   The default tolerances of ngspice are not the most accurate choice for these benches. We ran
   decks with the default, with reltol 2e-3 and 1.5e-3, with chgtol 1e-13, and with a reference
   of reltol 1e-4 and chgtol 1e-15, which took three to four times as long as the default. On the
   first 100 periods of the mean bench at tt, read at the sample instants, the default lay up to
   3.9 mV from the reference and reltol 2e-3 up to 2.3 mV, for 26% less CPU. On the slopes bench
   the default lay up to 0.012 unit from the reference at tt and 0.002 at ff, and reltol 2e-3 up to
   0.004 and 0.001, for 16% and 7% less CPU. On the one-round slopes bench at ss both lay within
   0.009 unit of the reference, on opposite sides. On the edges bench at ss the default lay 0.014
   unit and reltol 2e-3 0.026 unit from the reference, a tenth of that row's margin. chgtol 1e-13
   saved a third of the time but moved the gate by up to 5.4 mV from the reference. Every
   configuration now sets reltol 2e-3 in its ``[spice]`` options. With it the model bench at ss
   read 7.09 mV RMS and 27.56 dB (6.96 mV and 27.33 dB in the ``.ci/run`` of 196c5e7), and the burst
   bench at ff read 15.2 mV of peak error and 32.8 mV over the early window (15.4 and 33.1 mV).

One round on the slopes bench
   Read round by round, the three rounds of the slopes runs in the ``.ci/run`` of 196c5e7 no longer
   drift. The worst error reads -0.059, -0.053 and -0.067 unit at tt, -0.078, -0.074 and -0.086 in
   mismatch sample 20, and -0.056, -0.046 and -0.057 at ff. The third round reads about 0.01 unit
   worse than the other two in every run read, and it is the only one followed by idle codes. The
   stream now holds one round after the 64-period settle, still followed by idle codes, 100
   periods in place of 164. At the default tolerance it read -0.063, -0.049 and -0.059 unit at tt,
   ss and ff, against -0.067, -0.054 and -0.057 for the three rounds. The slopes300 bench and the
   drawn core's slopes bench use the same stream.

Edges bench settle
   The reversal errors compare steps inside one window, so the settle ahead of it needs only to
   let the loop come near its operating point. Over the first quarter of the window in the
   ``.ci/run`` of 196c5e7 the error after a +7 to -7 reversal reads up to 0.02 unit larger in
   magnitude than over the whole window (-0.113 against -0.093 unit at ff). The settle is now 100
   periods in place of 200, 185 periods in all, and with reltol 2e-3 the bench read -0.107 unit at
   ff, against the limit of 0.3.

Mean window of 100 periods
   The mean stream now ends at period 400 and the offset is read over periods 300 to 400. In the
   runs of the ``.ci/run`` of 196c5e7 that window reads -0.6, 8.2 and -10.2 mV at tt, ss and ff
   (-2.4, 5.9 and -10.6 mV over 300 to 500), and -8.5 to 11.3 mV over the 10 mismatch samples (-10.1
   to 8.5 mV). The codes of 300 to 400 alone put an ideal gate's mean 1.0 mV above the
   bias, and the rest of the change was not traced. The worst figure grows by up to 2.8 mV and
   stays 8.7 mV inside the limit.

Sequencer in the start-up bench
   The start-up bench needs the logic that acts while the supply ramps and RST is held, but the
   sequencer's 466 transistors cost almost three quarters of each of its runs. Its mapped netlist
   (the same 40 cells) now runs in Icarus inside ngspice through d_cosim, on the kit's functional
   cell models. CLK and the sequencer's reset reach it through bridges that switch at half the
   supply, a fixed 0.5 ns stands for the registers' clock to output, and each output leaves through
   a kit buffer (sky130_fd_sc_hd__buf_1) on VDD, so the pins still see a real output stage that
   follows the supply ramp. Alone at tt the bench took 387 s against 720 s with the cells. The
   event-driven devices double the time points of a period (126 against 61). In the time column
   the step falls back to 1 to 2 ps after each breakpoint, where it fell back to 10 ps without them,
   and a clock that Icarus made for itself, which took the clock's bridge out, saved none of them. A first try kept the input bridge's default 1 ns delay, and CODE and
   RST then changed 1.7 and 2.0 ns after the falling clock edge, over the 1.5 ns the latches allow.
   With the bridge switching at once they change 0.73 and 1.05 ns after it at tt (0.71 and 0.98 ns
   at ff), the idle pairs begin on the 23rd falling edge and RST falls on the 86th, as with the
   cells. The figure reads -0.60 mV at tt and -7.68 mV at ff, against -0.61 and -7.61 mV with the
   cells.

Sequencer and its flow
----------------------

Reset release of the sequencer
   The first sequencer reset its code and pair registers straight from its reset input and only
   the RST counter through the two-flop synchroniser, as reading the RTL showed. The code
   registers then left reset on whatever falling edge came first after the release, and a release
   close to an edge could leave the code and the pair flag out of step for a period. Every
   register but the synchroniser now takes the synchronised reset, so the sequencer holds code 3
   for two more edges, and the logic bench expects exactly that.

Set flip-flops at the slow corner
   The kit's sky130hd cells have no falling-edge flip-flop with a set input alone. In the flow
   runs made while ``flow/`` was set up (2026-12-21), the stock mapping put the registers that
   reset to one on a set flip-flop behind a clock inverter, about 1.3 ns from clock to Q at the
   slow corner, and setup missed by 1.09 ns, which repair_timing did not mend. Those cells are
   kept out in ``flow/config.mk`` and in ``rtl/synth_cells.tcl``, so such a register is a reset
   flip-flop with inverters on D and Q. The flow then closed with 0.126 ns of slack, and with
   0.113 ns in the ``.ci/run`` of b32a7c0, whose RST counter is one bit longer.

Model
-----

Figures in this section are from ``signoff sim`` runs of the model bench on the working tree
before it was committed (2026-12-21), with pump_core extracted. Each attempt was run at tt, ss
and ff unless it says otherwise. The CI figures are in the README. The ``.ci/run`` of ee8a61a
differs from the last of these runs by up to 0.8 mV in the reset figures (hold offset at tt) and
0.2 mV in RMS error. In between, the bench parts moved into ``benches/bench_parts.sp`` and ngspice
began to run in the bench's folder, and which of the two moved them was not found.

Step limit of the model's burst
   The model bench runs its own transistor burst with a 200 ps step limit. Against the 50 ps
   burst at tt, the gate at the 301 sample instants moved by 0.56 mV RMS and 1.4 mV at most,
   and the run took 169 s against 304 s (one run of each, side by side). 100 ps moved the samples
   by 0.69 mV RMS. The burst bench itself keeps 50 ps for its peak error.

One pair circuit is not enough
   The first bench characterised the 64 code pairs from one circuit of 65 codes that holds every
   ordered pair once with the gate inside +-7 units. Its tables gave 6.7, 3.9 and 18.1 mV of RMS
   error at tt, ss and ff and a model floor of 26.6 dB at tt. Two more circuits of other seeds
   gave tables that differed from the first by 0.06 unit RMS and by up to 0.35 unit on single
   pairs, mostly on codes 5 to 7 low in the gate range, and the model floor at tt moved between
   26.6, 29.2 and 28.8 dB with the circuit used. A single reading of a pair holds its level and its
   history as well as the pair, so the bench now runs three circuits in a row (266 periods) and
   averages each pair over them (29.7 dB at tt from the same three runs).

Reset and release
   With the gate forced to VBIAS at every RST period, the model started each burst 30 mV above
   the transistor at ff, because the transistor's gate ends RST on the low point of the idle
   triangle. The model now pulls the gate through the measured hold conductance (7.4 to
   9.8 kohm) towards the level that the reset amplifier holds, keeps VCTL where the amplifier
   leaves it, and steps VCTL by the release step that the characterising run shows (2.8, 7.0 and
   3.9 mV at tt, ss and ff). RMS error 6.1, 4.3 and 14.6 mV.

Capacitance of the gate against its level
   The step errors of the model against the transistor at ff followed the product of gate level
   and slope (5.5 mV per volt and unit), which is what a gate capacitance that falls with the
   level does. An AC run of the held blocks gives 2.05 pF at 0.55 V and 2.01 pF at 1.0 V at tt,
   and 1.87 to 1.83 pF at ff. The model now puts each period's charge on the capacitance at its
   level, and the pair table is taken as charge. RMS error 5.6, 4.4 and 14.2 mV.

OTA mirror pole
   The OTA's transconductance from the low-pass output falls to 0.65 of its DC value at 10 MHz at
   ff, as half its output current comes through the mirror's pole (3.5 to 4.1 MHz). The model now
   passes half the OTA current through that pole. RMS error 5.0, 3.8 and 14.2 mV.

Model agreement at ff
   The remaining error at ff is mostly in the gate's mean. After RST the burst at ff pulls the
   gate down, to a mean of 0.76 V over periods 100 to 200 in the transistor (0.78 V in the model),
   and the loop is still bringing it back through the measured periods, where the transistor's
   gate sits 18.7 mV below VBIAS and the model's 7.8 mV. The loop's side was ruled out by replays.
   The model's single-pole low-pass follows the transistor's FILT within 3.2 mV RMS when fed the
   transistor's gate, and mean_loop alone at ff, driven by the transistor's burst gate with VCTL
   held, gives a mean OTA current of -20.4 nA against -23.7 nA from the model's table and mirror
   pole on the same FILT, 1.5 mV of input offset. 50 substeps a period in place of 10 moved
   nothing. The pump's side was not. The burst's own periods at ff, corrected as the pair table
   is, carry 0.011 unit less charge on average than the table gives for the same pairs (pairs of
   codes 2 to 5 met at least three times in periods 70 to 700, single pairs from -0.10 to +0.02
   unit), and the transistor's VCTL sits 6.2 mV lower than the model's over periods 400 to 700,
   which is 0.023 unit of trim. The burst uses codes 2 to 5 only, while the pair circuits run
   every code after every code with swings of up to 7 units, so a step depends on more history
   than the code before it. The bias lines are not the path: VBN, VBNC, VBP and VBPC have the same
   means within 0.01 mV over the burst's measured periods and over the pair circuits at ff (the
   RMS ripple of VBNC and VBPC is 1.2 to 2.1 mV in the pair circuits and 0.7 to 1.0 mV in the
   burst), and
   VCTL's ripple in the burst (5 mV RMS) moves the trim's mean current by under 1 nA through the
   curvature of its table.

Random pairs in the characterising run
   A fifth attempt added 200 periods of random codes, each followed by its negation (the mean
   bench's stream with seed 23), to the characterising run and averaged each pair over all of it.
   RMS error 5.2, 3.3 and 14.3 mV at tt, ss and ff (against 4.9, 3.7 and 14.0 without), so it
   was taken out.

Model bench's ngspice settings
   The model bench ran ngspice in its run folder with a .spiceinit of its own that held only the
   sourcepath, which shadowed the run's own settings (the kit's compatibility mode and ten digits
   in written data). At ss the transistor burst then wrote the same time twice at 1.375 us and
   the bench gave no figure, and without the compatibility mode the nf devices of the schematic
   blocks were read differently from the benches. The bench now copies the run's .spiceinit and
   adds its sourcepath, and fails when the run gives none.

Switching charge against the gate level
   A fit of each period's charge at ff to a per-pair term plus the gate level times which bits
   turn on or off (8 coefficients, on a pair run and a burst run with VCTL and FILT saved, and the
   ff parameters of the ``.ci/run`` of a7fad40) halved the spread within pairs, from 0.049 to
   0.023 unit RMS, and the burst's error per period from 0.063 to 0.055 unit. It moved the
   burst's mean charge error from -0.011 to -0.020 unit, which is what sets the gate's offset,
   so it was not built into the model. The row stays open at ff with 14.0 mV in the ``.ci/run``
   of ee8a61a and of a7fad40.

Encoder setting
   ``make encoder-sweep`` (``nampulse/sweep.py``) takes the ideal encoder's floor over 40 seeded
   three-tone sets with bins drawn from 100 to 500, each tone 80 mV, for dither bands from 520 to
   1200 bins and peaks of 1 to 3 units. In its run of 2026-12-21 the setting in use (bins 560 to
   800, 2 units) gives a median of 30.6 dB and a worst set of 29.0 dB. The best medians were
   30.9 dB (560 to 800 at 2.5 units, worst 29.7 dB, and 520 to 1200 at 3 units), and no setting
   reached 31 dB in the median. Without dither the median is 26.0 dB and the worst 20.5 dB. The
   32 dB stretch row lies above what the greedy 3-bit slope code reaches here even with ideal
   slopes. A change of 0.3 dB would move every transistor burst, so the setting was kept.
