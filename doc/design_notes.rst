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
   The narrow copy device gave 2.46 uA through the narrow-width effect. It was narrowed to
   3.2 um and now gives 2.04 to 2.13 uA over the three corners.

Output resistance at GATE
   The first cut gave 0.46 Mohm at tt and 0.22 Mohm at ff over GATE 0.55 to 1.25 V
   (``benches/blocks/pump_core.sp``), under the 1 Mohm that the loop bench requires. A sweep device
   by device showed the source cells and the sink cells at low GATE setting it, and at ff and hot the
   unit sink sat in triode because VBNC left it only 0.17 V. The cascodes were lengthened to L = 1 um
   and the VBNC replica resistor was lengthened, which gives the unit sink 0.22 V at ff. The loop
   bench now reads 1.6 Mohm or more at every corner.

Reversal charge and the D nodes
   The first cut lost about 0.4 unit on the step after a -7 to +7 reversal (about 39 fC). The D
   node of each switch pair sits near VDD - Vth while the bit is off and follows GATE while it is
   on, so every turn-on dumps C_D (V_off - V_gate) onto GATE. Moving the switch pair below the
   cascodes made it worse (-1.1 unit), because the GATE-side cascode then turns fully off and its
   channel charge is rebuilt at every turn-on. The order was kept, and the edge row at ss met after
   the bias fix above (-0.07 and +0.28 unit, whole chain).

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

Edge fidelity at ss (open)
   The step after a -7 to +7 reversal at ss is 0.38 unit larger than the held +7 step (whole
   chain, ``edges`` at ss), against 0.3. Attempts so far: the first cut gave -0.40 and +0.40;
   switches below the cascodes gave -1.1 and +0.8 (block bench); a shared GATE-side cascode gave
   -0.75 and +0.23 (block bench); 20/1 cascodes gave -0.07 and +0.28, which met the row but cost
   the typical burst 11 mV; and a lower driver crossing (lvt upper stack devices) moved it by
   less than 0.01. The row stays open.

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
   The loop bench now reads 64 to 65 deg and 1.0 to 1.2 MHz at every corner.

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
   See "A 20-period RST from a DC start" above. Every bench holds RST for 60 periods.

Transient step size
   With a 200 ps step limit the slope errors at tt moved by 0.03 unit against a 20 ps run. A 50 ps
   limit agrees with 20 ps to within 0.005 unit and takes a quarter of the CPU time of the first
   decks, which forced 20 ps steps through their print step.
