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
     - wide-swing cascode mirror from IREF, VBN/VBNC and VBP/VBPC for the unit cells (the
       cascode-bias branches at 2 i0, so their decoupled nodes settle within RST), VREF from a
       replica of the trim input at i0, ITAIL (2 uA) for the loop, and a start-up that injects into
       VBNC only while VBP shows no current
   * - pump_core
     - 8 source cells (pfet 80/0.5 in weak inversion under 40/0.5), 14 sink cells (nfet 20/2,
       40 um2, under 10/0.5), three NMOS switch pairs (1, 2 and 4 um), V-to-I trim with an lvt
       input, a 1.2 gain mirror less a 0.2 i0 offset and a cascoded output sink, 3 pF of MOS
       decoupling on VBNC and 6.8 pF on VBPC, and a 28.2 um square MIM
   * - retime_latch
     - static master-slave flip-flop with matched Q and QB
   * - clock_buffer
     - CLK input buffer and true and complement fan-out to the three latches
   * - switch_driver
     - cross-coupled NAND pair, so the falling output waits for the rising one and both switches
       conduct through a transition; scaled by bit
   * - mean_loop
     - 550 kohm low-pass, lvt 5T OTA on a 0.1 uA tail, Rz 96 kohm and Cz 7.7 pF, a degenerated
       slew-assist pair behind its own 1.1 Mohm that is silent within about 100 mV of balance, and
       the RST path (hold resistor, boosted reset amplifier switched onto GATE and driving VCTL,
       Rz bypass, whose few kohm in series with Cz give the reset loop its zero)
   * - tx_stage
     - nfet_g5v0d10v5 40/0.5 common source under a 40/0.5 cascode with its gate on VDD

Layout of pump_core
-------------------

pump_core is drawn by ``layout/pump_core.tcl`` in Magic from the kit's device generators and
measures 89.0 by 184.1 um (16380 um2 in the signoff run of ``signoff/pump_core.toml``). The 14
unit sinks sit in two rows of seven, in the order below, so the 2, 4 and 8 i0 groups share one
centroid. A dummy column stands at each side, a row of dummy cascodes below the array and a row of
dummy sinks above it, so every working device has a dummy as its outer neighbour. Each unit carries its cascode above it, and the D tracks are short
and spread apart, because every femtofarad on a D node weakens the -7 slope low in the gate range.

::

    D2 D1 D2 D0 D2 D1 D2
    D1 D2 D2 D0 D2 D2 D1

The eight source cells sit in one row with a dummy at each end, and the switch pairs, the trim
branch, the decoupling capacitors and the MIM are placed around them. Magic's extraction gives
142 fF of wiring on GATE, of which about 70 fF appears between the MIM's own plates, and 14 to
25 fF on each D node. DRC is clean in KLayout and in Magic's full rules and LVS matches
``circuits/pump_core.sp`` (same run).

.. image:: pump_core_layout.png

Performance
-----------

The results table at the top of README.md holds every row of the specification with its worst
value and corner, from the last sign-off run, with pump_core extracted from its layout. The block
figures below are from ``signoff sim`` runs of the benches named, on the schematic, and each bench
drives its block through the stand-ins named beside it rather than through the real neighbouring
blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
     - Stand-ins in the bench
   * - CLK to switch-gate crossing
     - 0.36 ns
     - 0.54 ns
     - 0.29 ns
     - benches/blocks/timing.sp
     - bench current sources for the cascode sinks, DC sources for the gate node
   * - skew between bits at the switch gates
     - 1.1 ps
     - 4.8 ps
     - 3.7 ps
     - benches/blocks/timing.sp
     - as above
   * - transmit gate capacitance over 0.55 to 1.25 V
     - 61 to 69 fF
     - 54 to 70 fF
     - 65 to 70 fF
     - benches/blocks/tx_stage.sp
     - an AC voltage source on the gate in place of pump_core
   * - trim current at VCTL = 0.35 V (gate 0.55 and 1.25 V)
     - 0.000 unit
     - 0.000 unit
     - 0.008 unit
     - benches/trim.sp
     - DC sources on GATE and VCTL in place of the gate node and mean_loop; the real bias_mirror
   * - trim current at VCTL = VDD - 0.35 V (gate 0.55 and 1.25 V)
     - 3.24 units
     - 2.18 units
     - 4.06 units
     - benches/trim.sp
     - as above
   * - loop gain, phase margin and crossover
     - 62.7 deg, 1.09 MHz
     - 63.2 deg, 0.92 MHz
     - 62.6 deg, 1.16 MHz
     - benches/loop.sp
     - static code 3 at the switch gates in place of the drivers, a 20 uA bench source for the
       surplus unit; the real bias_mirror, pump_core, mean_loop and tx_stage

The timing and transmit-gate figures are from the first circuit, whose clock, latch, driver and
transmit blocks are unchanged. The trim and loop figures are from the present circuit with the
pump_core schematic.

Benches
-------

Every bench is a plain ngspice deck under ``benches/`` that includes ``benches/fixture.sp`` (the
top level with its bench sources and loads) or, for the loop and trim benches, the blocks
themselves. ``benches/core/slopes.sp`` is the slopes bench for the drawn core alone, with the other
blocks' schematics included. The CPU time of each bench is in the next section.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods
     - What it prints
   * - burst
     - 700
     - wave_error_mv, unit_mv, latency_ns, pump_mw, tx_mw
   * - slopes
     - 164
     - slope_error_unit for each code
   * - slopes300
     - 164 at 3.33 ns
     - slope_error_unit for each code
   * - edges
     - 285
     - reversal_error_unit for both reversals
   * - mean
     - 500
     - offset_mv
   * - startup
     - 400 after a 100 ns ramp
     - offset_mv
   * - recovery
     - 400
     - offset_mv
   * - loop
     - AC
     - phase_margin_deg, crossover_mhz (and the gate resistance in its run folder)
   * - trim
     - DC
     - trim_low_unit, trim_high_unit
   * - levels (block bench)
     - 234
     - the local +7 and -7 slopes at 0.6, 0.9 and 1.2 V of gate, and their spreads

CPU time
--------

Every bench is a single ngspice run on one thread, and its CPU time grows with the periods
simulated. The mismatch samples at tt (20 of the slopes bench and 10 of the mean bench) make up
most of the sign-off.

The table gives the CPU time of single runs of ``signoff sim signoff/nampulse.toml BENCH --corner
CORNER --samples 0 -j 1`` on the schematic of the first circuit, with the decks and stimuli before
and after the changes below, and what the runs that CI makes add up to. Each mismatch sample is
counted at the tt time, and so is a corner that was not run (a dash). Other simulations shared the
machine during these runs, so single times can differ by several percent from one run to the next.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods
     - Runs in CI
     - CPU per run before, tt / ss / ff (min)
     - CPU per run now, tt / ss / ff (min)
     - In CI before (min)
     - In CI now (min)
   * - burst
     - 700
     - 3 corners
     - 7.6 / 6.9 / 7.4
     - 6.9 / 6.7 / 6.8
     - 22
     - 20
   * - slopes
     - 232, now 212
     - 3 corners, 20 samples at tt
     - 2.7 / 2.7 / 2.4
     - 2.2 / 2.1 / 2.0
     - 62
     - 51
   * - slopes300
     - 232, now 212
     - 3 corners
     - 2.0 / 1.9 / 2.0
     - 1.7 / 1.6 / 1.6
     - 6
     - 5
   * - edges
     - 285
     - ss
     - - / 3.3 / -
     - - / 2.9 / -
     - 3
     - 3
   * - mean
     - 600
     - 3 corners, 10 samples at tt
     - 6.7 / 6.0 / 5.8
     - 4.4 / 4.0 / 4.1
     - 86
     - 56
   * - startup
     - 400
     - 3 corners
     - 6.0 / 5.8 / 5.9
     - 3.5 / 3.3 / 3.4
     - 18
     - 10
   * - recovery
     - 400
     - 3 corners
     - 4.4 / 4.3 / 4.7
     - 3.2 / 2.9 / 3.1
     - 13
     - 9

Every transient deck selects the KLU solver (``.options klu``). On the 50 ps benches it took 2 to
12% less CPU and moved no reversal or slope figure by more than 0.001 unit and no burst figure by
more than 0.15 mV. The mean, recovery and startup benches average the gate over 50 to 300 periods,
and with a 100 ps step limit their figures moved by less than 1 mV at tt, ss and ff (at most 0.80
mV, on the mean bench at tt) for 25 to 43% less CPU. The edge, slope and burst benches keep 50 ps,
because 100 ps moved the reversal figure at ss by 0.027 unit and the worst slope error by 0.012
unit. The slopes and slopes300 benches now settle for 80 periods (20 after RST) in place of 100,
which with KLU moved each slope error by at most 0.001 unit at 200 MS/s and 0.005 unit at 300 MS/s,
at every corner.

Other settles stay as they were. The mean bench needs its 300 periods, because a 200-period settle
moved the figure at ff by 2.8 mV. The edges figures at ss still differ by 0.02 unit between the
first and the last 20 periods of their window, so the edges bench keeps its 200 periods. The burst
and startup rows name their settles, and the loop and trim benches take seconds, so they are left
out of the sums. The design notes (section Benches) list what was tried.

On the schematic these changes bring the sign-off to about 155 CPU minutes, against 210 before on
the same count.

With pump_core extracted from its layout the runs are slower, because the extracted core holds 167
devices against the schematic's 63: every finger is its own device, and 74 of them are the
dummies of the sink array and the source row. The ``.ci/run`` on a clean clone of f4495e7 took
41.4 minutes on 8 cores and 263 CPU minutes in all (``times`` at its end), and the one on a clean
clone of b51ed76, with the same circuits and benches and the same figures, 38.3 minutes and
247 CPU minutes. The table gives the time
from each run's deck to its log in the first of these runs, with eight runs sharing the machine,
and the sum over the runs that CI makes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Per run (min)
     - Sum (min)
   * - burst
     - 3
     - 10.2 to 11.0
     - 32
   * - slopes
     - 23
     - 3.3 to 4.1
     - 83
   * - slopes300
     - 3
     - 3.5 to 3.9
     - 11
   * - edges
     - 1
     - 4.9
     - 5
   * - mean
     - 13
     - 7.6 to 9.3
     - 106
   * - startup
     - 3
     - 5.6 to 6.8
     - 18
   * - recovery
     - 3
     - 5.1 to 5.5
     - 16
   * - loop, trim
     - 6
     - 0.1 to 0.2
     - 1
   * - slopes of ``signoff/pump_core.toml``
     - 3
     - 3.0 to 3.1
     - 9

That is over the 30 minutes and the 200 CPU minutes that CI must keep with the model and the flow
still to come, and a 2-core machine would need about 125 minutes, over the 120 that a CI run may
take, so the CPU budget is still open (``ci_budget`` on ``signoff/pending``). The mean bench and its
ten mismatch samples are the largest share, then the slope-set samples.
