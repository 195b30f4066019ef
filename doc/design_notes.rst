Design notes
============

Each entry is a failure met while the first-cut circuits were brought up, with its cause and the
fix that went in. Figures are from the schematic, in the bench named.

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

Clock, latches and drivers
--------------------------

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

Transient step size
   With a 200 ps step limit the slope errors at tt moved by 0.03 unit against a 20 ps run. A 50 ps
   limit agrees with 20 ps to within 0.005 unit and takes a quarter of the CPU time of the first
   decks, which forced 20 ps steps through their print step.
