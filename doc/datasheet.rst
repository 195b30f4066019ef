nampulse datasheet
==================

nampulse drives the gate of a 5 V transmit device with a piecewise-linear waveform. A PMOS cascode
source pushes 8 i0 into the 2 pF gate node at all times. Three binary NMOS cascode sinks of 2, 4 and
8 i0 are steered onto the gate or onto VDD by differential switch pairs, one per code bit, and a trim
sink of 0 to 2 i0 sits beside them. With i0 = 20 uA the gate moves by 7 - 2 CODE units every 5 ns,
and one unit is 50 mV. For example, code 3 followed by code 4 leaves the gate where it started, which
is the idle pattern.

The trim is set by a slow loop. An RC low-pass and a five-transistor OTA compare the gate with the
VBIAS pin, and the OTA charges Cz through Rz to give VCTL, which a degenerated V-to-I branch turns
into the trim current. Untrimmed, the source and the sinks never balance exactly, so the loop holds
the mean gate voltage at VBIAS. All slope errors are stated without trim.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - pump, bias, loop, latches and drivers
   * - VTX
     - supply
     - 4.5 to 5.5 V
     - transmit rail
   * - VSS
     - ground
     - 0 V
     -
   * - IREF
     - input
     - 20 uA into the pin
     - reference current; the bench source has 10 Mohm and a compliance up to VDD
   * - VBIAS
     - input
     - 0.9 V
     - target of the mean gate voltage
   * - RST
     - input
     - CMOS, high active
     - holds GATE near VBIAS while the reset amplifier sets the loop; must stay high for at least
       60 clock periods after the supplies settle, with CLK and the idle codes running
   * - CLK
     - input
     - 200 MHz CMOS
     - codes are taken on its rising edge
   * - CODE[2:0]
     - input
     - CMOS
     - slope code, stable from 1 ns before to 0.5 ns after the rising edge
   * - GATE
     - output
     - 0.55 to 1.25 V
     - shaped gate node, 2.0 pF
   * - TXD
     - output
     - up to VTX
     - drain of the cascoded transmit device

The benches drive CLK, CODE and RST through 50 ohm with 100 ps edges and launch each code on the
falling edge of CLK, which leaves 2.5 ns of setup and of hold.

Operating conditions
--------------------

The corners are tt (1.8 V, 27 C), ss (1.62 V, -10 C, resistors and capacitors high, VTX 4.5 V) and
ff (1.98 V, 85 C, resistors and capacitors low, VTX 5.5 V). The mismatch runs use fixed seeds at tt.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - bias_mirror
     - wide-swing cascode mirror from IREF, VBN/VBNC and VBP/VBPC for the unit cells, VREF from a
       replica of the trim input at i0, ITAIL (2 uA) for the loop, and a start-up that injects into
       VBNC only while VBP shows no current
   * - pump_core
     - 8 source cells (pfet 40/1 under 40/1), 14 sink cells (nfet 20/2, 40 um2, under 10/1), three
       NMOS switch pairs (1, 2 and 4 um), V-to-I trim with an lvt input and a cascoded output sink,
       3 pF of MOS decoupling on VBNC, and a 28.2 um square MIM
   * - retime_latch
     - static master-slave flip-flop with matched Q and QB
   * - clock_buffer
     - CLK input buffer and true and complement fan-out to the three latches
   * - switch_driver
     - cross-coupled NAND pair, so the falling output waits for the rising one and both switches
       conduct through a transition; scaled by bit
   * - mean_loop
     - 110 kohm low-pass, lvt 5T OTA on a 0.1 uA tail, Rz 128 kohm and Cz 6.3 pF, a degenerated
       slew-assist pair that is silent within about 100 mV of balance, and the RST path (hold
       resistor, boosted reset amplifier driving the Cz node, Rz bypass)
   * - tx_stage
     - nfet_g5v0d10v5 40/0.5 common source under a 40/0.5 cascode with its gate on VDD

Performance
-----------

The results table at the top of README.md holds every row of the specification with its worst
value and corner, from the last sign-off run on the schematic. Block figures from the block
benches, all on the schematic, are below. They are from ``signoff sim`` runs of the benches named.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - CLK to switch-gate crossing
     - 0.36 ns
     - 0.54 ns
     - 0.29 ns
     - benches/blocks/timing.sp
   * - skew between bits at the switch gates
     - 1.1 ps
     - 4.8 ps
     - 3.7 ps
     - benches/blocks/timing.sp
   * - transmit gate capacitance over 0.55 to 1.25 V
     - 61 to 69 fF
     - 54 to 70 fF
     - 65 to 70 fF
     - benches/blocks/tx_stage.sp
   * - trim current at VCTL = 0.35 V (gate 0.55 and 1.25 V)
     - 0.04 unit
     - 0.01 unit
     - 0.15 unit
     - benches/trim.sp

Benches
-------

Every bench is a plain ngspice deck under ``benches/`` that includes ``benches/fixture.sp`` (the
top level with its bench sources and loads) or, for the loop and trim benches, the blocks
themselves. The CPU times below are about what single ``signoff sim`` runs took at tt on one
thread while the design was brought up (the edges bench at ss, its only corner).

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods
     - What it prints
     - CPU
   * - burst
     - 700
     - wave_error_mv, unit_mv, latency_ns, pump_mw, tx_mw
     - 3.5 min
   * - slopes
     - 232
     - slope_error_unit for each code
     - 1.5 min
   * - slopes300
     - 232 at 3.33 ns
     - slope_error_unit for each code
     - 1 min
   * - edges
     - 285
     - reversal_error_unit for both reversals
     - 1.5 min
   * - mean
     - 600
     - offset_mv
     - 3.7 min
   * - startup
     - 400 after a 100 ns ramp
     - offset_mv
     - 2.8 min
   * - recovery
     - 400
     - offset_mv
     - 2.5 min
   * - loop
     - AC
     - phase_margin_deg, crossover_mhz (and the gate resistance in its run folder)
     - 6 s
   * - trim
     - DC
     - trim_low_unit, trim_high_unit
     - 3 s
