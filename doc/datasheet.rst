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

The switch pairs are kept in saturation. Both gates of a pair swing between VSS and VSWH, which
sits one switch finger's Vgs above about 0.38 V, so the conducting switch holds the node between
its sink and the pair (the D node) at the same level whichever side it steers to and wherever the
gate is. A bit that turns on finds its D node where it left it, so the charge of a period does
not depend on which bits toggle, and a burst that follows the idle pattern starts on its
baseline. bias_mirror makes VSWH from one switch finger at i0 and a small regulator, so it follows
the switches over process and temperature.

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
       120 clock periods after the supplies settle and for at least 60 with CLK and the idle codes
       running (the sequencer gives 128 after its own reset is released)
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

The 120-period minimum of RST was shown at tt, ss and ff with RST held for exactly 120 periods
after a 100 ns ramp of both supplies from 0 V, and with the sequencer's 130 periods after a 10 ns
ramp and after a 300 ns cut of both supplies (the startup_reset, startup and startup_cut benches in
the ``.ci/run`` of b32a7c0, with the three drawn blocks extracted). The bias takes up to about 90
periods to settle after the supplies (``signoff sim`` runs with its nodes saved, design notes,
"Bias asleep after a fast ramp"), and the reset loop sets the trim after that. The mean gate
voltage then needs a few hundred periods after RST falls to settle onto VBIAS. In the startup bench
it reads 0.4, 21.9 and -26.5 mV against VBIAS at tt, ss and ff over the first 100 periods after RST
falls, and -0.3, 7.2 and -5.3 mV over periods 300 to 400 (the same runs). The mean-hold and
waveform figures are taken 240 or more periods after RST falls, so a stream that needs them should
start no earlier.

The benches drive CLK, CODE and RST through 50 ohm with 100 ps edges and launch each code on the
falling edge of CLK, which leaves 2.5 ns of setup and of hold. The startup bench drives CODE and
RST from the sequencer below instead, synthesised onto the kit's sky130_fd_sc_hd cells. The other
benches keep their PWL sources, which launch on the same falling edge with the same edges, so the
sequencer would give them the same codes at the same times.

Sequencer
---------

``rtl/nampulse_sequencer.sv`` is the logic that runs the pump. It takes a stream of codes with a
valid flag and launches one code on every falling edge of CLK, so the pump's latches see it half
a period later on the rising edge. While no code is valid it launches the idle pair, code 3 and
then code 4, and it always finishes a pair once begun, so the mean gate voltage is held between
bursts. A code offered in the middle of a pair waits one period, and ``code_ready`` tells the
source when its code will be taken. The sequencer's own reset is asserted at once and released
through two flip-flops on falling edges. From reset it launches code 3 with RST high, and after
the release it keeps RST high for 128 periods of idle pairs, so the bias and then the reset loop
settle on the idle stream before the pump runs free. Its reset may be released as soon as the
supplies have settled.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - CLK of the pump; every register takes its falling edge
   * - reset
     - input
     - asynchronous, high active; released inside the sequencer on the second falling edge
   * - code_in[2:0]
     - input
     - next code of the stream, from a source that launches on the rising edge
   * - code_valid
     - input
     - code_in holds a code
   * - code_ready
     - output
     - the next falling edge takes a valid code; low during RST and inside an idle pair
   * - code[2:0]
     - output
     - to CODE[2:0] of nampulse
   * - pump_reset
     - output
     - to RST of nampulse

A code is taken on a falling edge where ``code_valid`` and ``code_ready`` are both high. In the
example below the source offers A just after an idle pair has begun, so the pair is finished
first, and B and C follow back to back. When the stream stops, the idle pairs resume.

::

    falling edge 1       2       3       4       5       6       7
    CLK          \___/---\___/---\___/---\___/---\___/---\___/---\___/---
    code_valid   ____________/---------------------------\_______________
    code_in      ============X A             X B     X C     X===========
    code_ready   ________/-------------------------------\_______/-------
    CODE[2:0]    X 3     X 4     X A     X B     X C     X 3     X 4

The sequencer goes through the kit's stock OpenROAD flow for sky130hd from ``flow/run.sh``, with
the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd and a 5%
derate on cells and nets. In the flow run of the ``.ci/run`` of b32a7c0 the routed block holds 14
flip-flops, 38 other cells (with the clock tree and the repair buffers) and 16 taps, 724 um2 in a
50 by 50 um die, with 0.113 ns of slack at its worst corner and check. The netlist that the
start-up bench simulates comes from ``rtl/synth_cells.tcl``, which maps the same RTL with the same
cells kept out (14 flip-flops and 29 other cells, 513 um2 in the statistics of ``make sequencer``
on b32a7c0) and writes it as gate-level Verilog.
The bench runs it in Icarus inside ngspice (d_cosim) on the kit's functional cell models, with a
fixed 0.5 ns from the clock to its outputs, and each output drives its pin through a kit buffer
on VDD. The startup bench releases the sequencer's reset a quarter period after a 10 ns supply
ramp, so the idle pairs begin on the 3rd falling edge, and RST falls 1.02, 1.15 and 0.97 ns after
the 130th at tt, ss and ff, with the codes changing 0.72 to 0.81 ns after each falling edge, well
before the rising edge that follows (startup runs of the ``.ci/run`` of b32a7c0, read from the
CODE and RST pins).
The timing of the cells themselves is the flow's.

The outputs must be stable 1.0 ns before the rising edge and 0.5 ns after it, and their budget
counts from the mean clock arrival at the sequencer's registers, so the pump's CLK must come from
the same clock tree. Measured from the sequencer's clock pin instead, the outputs miss that window
by 0.3 ns at the slow corner, because its tree takes 0.52 to 0.65 ns there. The kit has no
falling-edge flip-flop with a set input alone, and the flow's own choice (a set flip-flop behind a
clock inverter) missed setup by 1.09 ns at the slow corner, so those cells are kept out and the
registers that reset to one are built from reset flip-flops with inverters. These three figures
are from the flow runs made while ``flow/`` was set up on 2026-12-21, outside CI, and the
clock-pin case is judged by no row.

Operating conditions
--------------------

The corners are tt (1.8 V, 27 C), ss (1.62 V, -10 C, resistors and capacitors high, VTX 4.5 V) and
ff (1.98 V, 85 C, resistors and capacitors low, VTX 5.5 V). The mismatch runs use fixed seeds at tt.

Results
-------

Every row of the specification, with its worst value and the corner (or mismatch sample) where it
occurs. Rows of ``nampulse`` ran with pump_core, mean_loop and bias_mirror extracted from their
layouts and every other block on its schematic, which signoff's status column calls "on the
schematic". The model rows are judged
on the model, characterised from those same netlists at each corner.

.. results: written by python3 -m nampulse.results, do not edit

Figures from ``signoff run`` on each configuration in ``.ci/run`` on a clean clone of b32a7c0 (2026-12-22); pump_core, mean_loop and bias_mirror are extracted from their layouts in every configuration that lists them, every other block is on its schematic, and the model rows are judged on the model characterised from those netlists. "Where" is the corner (or mismatch sample) of the worst value.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - pump_core
     - each of the 8 slopes against ideal after a two-point endpoint fit, pump_core extracted
     - at least -0.15, at most 0.15
     - -0.055899
     - unit
     - ff
     - met
   * - mean_loop
     - mean gate voltage against the bias pin, zero-mean code stream, mean_loop extracted
     - at least -20, at most 20
     - 13.303
     - mV
     - ss
     - met
   * - bias_mirror
     - mean gate voltage against the bias pin after a 400-period settle from power-up, bias_mirror extracted
     - at least -20, at most 20
     - 10.636
     - mV
     - ss
     - met
   * - nampulse
     - gate voltage at sample instants against the reconstruction, peak
     - at most 30
     - 11.514
     - mV
     - tt
     - met on the schematic
   * - nampulse
     - gate voltage at sample instants against the reconstruction, peak, every corner
     - at most 60
     - 13.434
     - mV
     - ff
     - met on the schematic
   * - nampulse
     - each of the 8 slopes against ideal after an endpoint fit
     - at least -0.15, at most 0.15
     - -0.052396
     - unit
     - ff
     - met on the schematic
   * - nampulse
     - slope set in the fixed-seed mismatch run
     - at least -0.15, at most 0.15
     - -0.072652
     - unit
     - tt sample 2
     - met on the schematic
   * - nampulse
     - step after a +7/-7 reversal against the held step
     - at least -0.3, at most 0.3
     - -0.012799
     - unit
     - ss
     - met on the schematic
   * - nampulse
     - mean gate voltage against the bias pin, zero-mean code stream
     - at least -20, at most 20
     - -9.1636
     - mV
     - ff
     - met on the schematic
   * - nampulse
     - mean hold in the fixed-seed mismatch run
     - at least -20, at most 20
     - 10.858
     - mV
     - tt sample 7
     - met on the schematic
   * - nampulse
     - mean regulation loop phase margin
     - at least 55
     - 58.058
     - deg
     - ff
     - met on the schematic
   * - nampulse
     - mean regulation loop crossover frequency
     - at least 0.5, at most 1.5
     - 0.73887
     - MHz
     - ss
     - met on the schematic
   * - nampulse
     - mean gate voltage against the bias pin after a 400-period settle from power-up
     - at least -20, at most 20
     - 11.314
     - mV
     - ss
     - met on the schematic
   * - nampulse
     - pump supply power at 200 MS/s during the burst
     - at most 3
     - 1.1006
     - mW
     - tt
     - met on the schematic
   * - nampulse
     - transmit rail power during the burst, reported
     - no limit
     - 0.78418
     - mW
     - tt
     - measured on the schematic (stretch)
   * - nampulse
     - RMS difference of the model from the transistor waveform over the burst
     - at most 10
     - 6.5369
     - mV
     - ff
     - met
   * - nampulse
     - highest in-band non-carrier bin below each carrier, on the model
     - at least 26
     - 26.639
     - dB
     - ss
     - met
   * - nampulse
     - spectral floor on the model, stretch
     - at least 32
     - 26.639
     - dB
     - ss
     - missed (stretch)
   * - nampulse
     - slope set at 300 MS/s, stretch
     - at least -0.15, at most 0.15
     - 0.017679
     - unit
     - tt
     - met on the schematic (stretch)
   * - nampulse
     - self-checking logic bench around the model, failures
     - at most 0
     - 0
     -
     - tt
     - met
   * - nampulse
     - unknown outputs after reset in Icarus
     - at most 0
     - 0
     -
     - tt
     - met
   * - nampulse
     - worst setup and hold slack at the slow and fast corners with a 5% derate
     - at least 0
     - 0.1132
     - ns
     - tt
     - met
   * - nampulse
     - routing and DRC violations after the stock flow
     - at most 0
     - 0
     -
     - tt
     - met
   * - nampulse
     - gate against the reconstruction over periods 100 to 400 of the burst, peak, offset and unit fitted there
     - at most 30
     - 14.399
     - mV
     - tt
     - met on the schematic
   * - nampulse
     - gate against the reconstruction over periods 100 to 400 of the burst, peak, every corner
     - at most 60
     - 36.621
     - mV
     - ff
     - met on the schematic
   * - nampulse
     - mean gate against the bias pin over periods 300 to 400 after RST falls, sequencer released as the supplies settle after a 10 ns ramp
     - at least -20, at most 20
     - 7.1597
     - mV
     - ss
     - met on the schematic
   * - nampulse
     - mean gate against the bias pin over periods 300 to 400 after RST falls, RST held for the datasheet's 120 periods after a 100 ns ramp
     - at least -20, at most 20
     - 7.0955
     - mV
     - ss
     - met on the schematic
   * - nampulse
     - mean gate against the bias pin over periods 300 to 400 after RST falls, after a 300 ns cut of the supplies with the sequencer in reset
     - at least -20, at most 20
     - 7.2171
     - mV
     - ss
     - met on the schematic
   * - nampulse
     - step after a +7/-7 reversal against the held step, every corner
     - at least -0.3, at most 0.3
     - -0.10872
     - unit
     - ff
     - met on the schematic
   * - nampulse
     - mean gate against the bias pin after a 60-period RST pulse from the point a static +7 code leaves with RST low, VCTL on a rail
     - at least -20, at most 20
     - -7.6562
     - mV
     - ff
     - met on the schematic
   * - nampulse
     - larger of the +7 and -7 slope spreads over 0.6, 0.9 and 1.2 V of gate
     - at most 0.2
     - 0.25316
     - unit
     - ss
     - missed on the schematic
   * - nampulse
     - mean regulation loop phase margin at 1.62 and 1.98 V and at -10 and 85 C
     - at least 55
     - 57.508
     - deg
     - ff temp=-10 vdd=1.98
     - met on the schematic
   * - nampulse
     - mean regulation loop crossover at 1.62 and 1.98 V and at -10 and 85 C
     - at least 0.5, at most 1.5
     - 0.59533
     - MHz
     - ss temp=85 vdd=1.62
     - met on the schematic
   * - nampulse
     - reset loop phase margin with RST high, broken at the reset amplifier's output
     - at least 45
     - 63.643
     - deg
     - ff
     - met on the schematic
   * - nampulse
     - VSWH regulator phase margin, broken at its sense pin, drivers idle and at 30 uA
     - at least 45
     - 72.589
     - deg
     - tt
     - met on the schematic
   * - nampulse
     - trim current with VCTL at 0.35 V, gate at 0.55 V and at 1.25 V
     - at most 0.1
     - 0.0086477
     - unit
     - ff
     - met
   * - nampulse
     - trim current with VCTL at VDD - 0.35 V, gate at 0.55 V and at 1.25 V
     - at least 1.9
     - 2.1797
     - unit
     - ss
     - met

.. end of results

The typical burst below is the gate against the encoder's reconstruction, with pump_core,
mean_loop and bias_mirror extracted. The slope set and the loop gain are shown at the three corners, and the model's
spectrum of the whole 4096-sample record at ss carries the floor that the spectral row judges
and the ideal encoder's floor on the same codes. The loop gain is the one the loop bench
measures, which is real and positive at the bottom of the sweep because every integrator in the
loop has a finite gain, so the phase margin is the distance above -180 degrees at the crossover.
The burst, slope-set, loop-gain and model-spectrum plots are from the ``.ci/run`` of b32a7c0 named
in the results table. The last plot is from the ``.ci/run`` of ad93bc0, before Rz was lowered to
80 kohm, and was not drawn again. It gives the local +7 and -7 slopes at three gate levels, from
that run's levels runs (solid, the three drawn blocks
extracted) and from levels runs of the circuit of c80f7e8 before the switch pairs were saturated
(dotted, block bench runs on the same machine, read by the present measurement, with pump_core
extracted).

.. image:: burst_tt.png

.. image:: slope_set.png

.. image:: loop_gain.png

.. image:: model_spectrum_ss.png

.. image:: level_slopes.png

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - bias_mirror
     - wide-swing cascode mirror from IREF, VBN/VBNC and VBP/VBPC for the unit cells (the
       cascode-bias branches at 2 i0, so their decoupled nodes settle within RST), VREF from a
       replica of the trim input at i0, ITAIL (2 uA) for the loop, VSWH for the switch drivers,
       and a start-up that injects into VBNC only while VBP shows no current. VSWH is one switch
       finger's Vgs at i0 above a 19 kohm resistor drop of about 0.38 V, copied by a regulator
       (lvt diode-loaded pair with cross-coupled halves, lvt PMOS pass device, a bleed of i0 and
       13.6 pF of MOS decoupling)
   * - pump_core
     - 8 source cells (pfet 80/0.5 in weak inversion under 20/0.5), 14 sink cells (nfet 20/2,
       40 um2, under 10/0.5), three saturated switch pairs of lvt 1.5/0.3 fingers (2, 4 and 8 to a
       side, one finger for each i0), V-to-I trim with an lvt
       input, a 1.2 gain mirror less a 0.2 i0 offset and a cascoded output sink, 3 pF of MOS
       decoupling on VBNC and 6.8 pF on VBPC, and a 28.6 um square MIM
   * - retime_latch
     - static master-slave flip-flop with matched Q and QB
   * - clock_buffer
     - CLK input buffer and true and complement fan-out to the three latches
   * - switch_driver
     - cross-coupled NAND pair on VSWH, so an on switch is saturated and the falling output waits
       for the rising one, and both switches conduct through a transition; lvt pull-ups, scaled
       by bit
   * - mean_loop
     - 550 kohm low-pass, lvt 5T OTA on a 0.1 uA tail, Rz 80 kohm and Cz 7.7 pF, a degenerated
       slew-assist pair behind its own 1.1 Mohm that is silent within about 100 mV of balance, and
       the RST path (hold resistor, boosted reset amplifier switched onto GATE and driving VCTL,
       Rz bypass, whose few kohm in series with Cz give the reset loop its zero)
   * - tx_stage
     - nfet_g5v0d10v5 40/0.5 common source under a 40/0.5 cascode with its gate on VDD

Layout
------

Three blocks are drawn, each by its own Magic script in ``layout/`` from the kit's device
generators, with the drawing helpers they share in ``layout/draw.tcl``. The others (the latches,
drivers, clock buffer and transmit stage) are simulated on their schematics with estimated wire
loads. Each drawn block has its own configuration in ``signoff/``, which runs DRC in KLayout and in
Magic's full rules, LVS against the block's schematic in ``circuits/``, one planted layout fault
that LVS must refuse, and one row with the block extracted. Areas are from ``signoff run`` of each
configuration, and device counts from ``signoff extract`` of the layouts at the commit of the
results table. Every finger and every dummy is a device of its own in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Devices extracted (dummies)
     - Row of its own configuration
   * - pump_core
     - 89.0 by 174.1
     - 15490
     - 162 (47)
     - the slope set, core extracted
   * - mean_loop
     - 101.2 by 84.3
     - 8538
     - 57 (4)
     - the mean hold, loop extracted
   * - bias_mirror
     - 86.6 by 86.8
     - 7515
     - 76 (14)
     - the start-up offset, bias extracted, RST and codes from PWL sources

pump_core
~~~~~~~~~

pump_core is drawn by ``layout/pump_core.tcl`` in Magic from the kit's device generators and
measures 89.0 by 174.1 um (15490 um2 in the signoff run of ``signoff/pump_core.toml``). The 14
unit sinks sit in two rows of seven, in the order below, so the 2, 4 and 8 i0 groups share one
centroid. A dummy column stands at each side, a row of dummy cascodes below the array and a row of
dummy sinks above it, so every working device has a dummy as its outer neighbour. Each unit
carries its cascode above it, and the D tracks are short and spread apart to keep the D nodes
small.

::

    D2 D1 D2 D0 D2 D1 D2
    D1 D2 D2 D0 D2 D2 D1

The eight source cells sit in one row with a dummy at each end, and the switch pairs, the trim
branch, the decoupling capacitors and the MIM are placed around them. The on and off switch of a
pair stand side by side as identical multi-finger devices, with the D node on their inner
stripes and one strap joining both. Magic's extraction gives 127 fF of wiring on GATE and 14.4,
20.6 and 29.8 fF on D0, D1 and D2 (``signoff extract`` of the layout at the commit of the
results table). DRC is clean in KLayout and in Magic's full rules and LVS matches
``circuits/pump_core.sp`` (same run).

.. image:: pump_core_layout.png

mean_loop
~~~~~~~~~

The OTA input pair sits in common centroid (dummy, xm1, xm2, xm2, xm1, dummy) with its mirror
directly below it in the same pattern, so the mirror node (MIR) is one metal1 bar along the mirror's
gates with the pair's drains dropping onto it. The slew-assist pair, its threshold mirrors and the
reset amplifier's pair and mirror are matched pairs side by side in one orientation, with substrate
taps beside the pairs and n-well taps above and below the PMOS rows. Cz is one 62 um square
cap_mim_m3_1, and the four long res_high_po resistors are the generator's serpentines under it,
each one device whose length was trimmed until the extraction gives the schematic's value. The
low-pass resistor's FILT end drops straight onto the bar that joins xm1's gates, and the
slew-assist resistor's FILTA end onto xma1's gate, because the resistor's own end capacitance and
the pair's set the low-pass pole. The extraction gives 8.2 fF of wiring on MIR, 26.9 fF on VCTL
and 3.0 fF on FILT.

.. image:: mean_loop_layout.png

bias_mirror
~~~~~~~~~~~

The masters are drawn as the pump core's unit cells, with the same sizes, fingers, pitch and
orientation. The NMOS row holds xn0, xn1, the two cells of xn2, the regulator tail xmet and the
bleed xmbleed as unit sinks under their cascodes, and the PMOS row holds xp1, xp4, the two cells
of xp3 and the VSWH reference source xp6 as unit sources over their cascodes, each row with a
dummy at both ends. The trim replica is the core's trim input (lvt 40/0.5) under its 0.69 by 27 um
degeneration, and the switch replica is one 1.5/0.3 lvt finger. The regulator's pair and its two
load pairs stand side by side in one orientation, and the four 20/20 MOS capacitors on VSWH are
stacked at one side. Every resistor is one straight generator segment.

.. image:: bias_mirror_layout.png

Performance
-----------

The results table at the top of README.md holds every row of the specification with its worst
value and corner, from the last sign-off run, with the three drawn blocks extracted. The block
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
     - 0.44 ns
     - 0.59 ns
     - 0.37 ns
     - benches/blocks/timing.sp
     - bench current sources for the cascode sinks, DC sources for the gate node; the real
       bias_mirror for VSWH
   * - skew between bits at the switch gates
     - 12 ps
     - 19 ps
     - 9 ps
     - benches/blocks/timing.sp
     - as above
   * - switch-gate rise and fall, 10 to 90% of VSWH
     - 111 to 130 ps
     - 113 to 143 ps
     - 112 to 127 ps
     - benches/blocks/timing.sp
     - as above
   * - VSWH with idle codes
     - 1.159 V
     - 1.222 V
     - 1.088 V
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
     - 0.009 unit
     - benches/trim.sp
     - DC sources on GATE and VCTL in place of the gate node and mean_loop; the real bias_mirror
   * - trim current at VCTL = VDD - 0.35 V (gate 0.55 and 1.25 V)
     - 3.25 units
     - 2.18 units
     - 4.11 units
     - benches/trim.sp
     - as above
   * - loop gain, phase margin and crossover
     - 59.5 deg, 0.87 MHz
     - 61.0 deg, 0.74 MHz
     - 58.1 deg, 0.95 MHz
     - benches/loop.sp
     - static code 3 at the switch gates, a 20 uA bench source for the surplus unit, a second
       pump_core as the trim input's load on the returned side; the real bias_mirror, drivers,
       pump_core, mean_loop and tx_stage
   * - the same at 1.62 and 1.98 V and at -10 and 85 C, least and most over the four
     - 59.2 to 60.1 deg, 0.74 to 0.97 MHz
     - 60.5 to 61.1 deg, 0.60 to 0.78 MHz
     - 57.5 to 59.1 deg, 0.91 to 1.21 MHz
     - benches/loop.sp
     - as above
   * - reset loop with RST high, phase margin and crossover
     - 65.8 deg, 4.92 MHz
     - 83.7 deg, 9.46 MHz
     - 63.6 deg, 5.09 MHz
     - benches/reset_loop.sp
     - as the loop above
   * - VSWH regulator, worse of drivers idle and at 30 uA
     - 72.6 deg, 12.96 MHz
     - 75.6 deg, 12.73 MHz
     - 74.6 deg, 12.95 MHz
     - benches/vswh_loop.sp
     - static code 3, a 30 uA bench sink from VSWH for the drivers' average draw; the real
       blocks of nampulse_top otherwise

The timing figures are from ``signoff sim`` runs of the timing bench on the circuits of the
results table, all on the schematic (the bench holds no pump_core), and the transmit-gate figures from the first circuit, whose transmit block is
unchanged. The trim and loop figures are from the ``.ci/run`` of b32a7c0, with
pump_core, mean_loop and bias_mirror extracted.

Behavioural model
-----------------

``model/nampulse_model.sv`` is a real-number model of the gate node and the mean loop, for records
too long for transistors. On each rising edge of CLK it takes the code then present and runs one
period in ten equal substeps of dt = T/10, with T = 5 ns:

::

    C(v) dv/dt  = Q[a][b]/T - (It(VCTL) - It(Vref)) - Gg (v - VBIAS) - Glp (v - vf)
    tlp dvf/dt  = v - vf
    is          = Iota(vf - VBIAS)
    tm dim/dt   = is - im
    io          = (is + im)/2 - go (VCTL - Vref)
    Cz dvz/dt   = io,   VCTL = vz + Rz io,   both held inside 0 to VDD

Here a is the previous code and b the present one, Q[a][b] is the charge that the pump puts on the
gate in a period with the trim at Vref, C(v) is the gate capacitance at level v, It is the trim
current against VCTL, Iota the OTA's static output current against its input, and tm the pole of
the OTA's mirror, through which half its current passes. While RST is high the gate is pulled
through Gh towards the level Vh that the reset amplifier holds, vf sits at VBIAS and VCTL at
Vrst, and when RST falls VCTL steps by dVrel. The gate is read at the start of each period, which
is the switching instant of the transistors.

Every parameter is characterised at the run's corner by ``nampulse/model.py`` (the model bench),
from pump_core and mean_loop as signoff simulates them, with the three drawn blocks extracted:

- Q[a][b] from a transient of the whole circuit on three circuits of 65 codes, each holding every
  ordered pair of codes once with the gate inside +-7 units (266 periods with RST). Each period's
  step is turned into charge on C(v), the trim's change from Vref and the leakage are taken out,
  and each pair is averaged over the circuits. Vh, Vrst and dVrel come from the same run.
- C(v), Gg, Glp, Gh, tlp and tm from AC runs with pump_core and mean_loop held apart by sources,
  It and Iota from DC sweeps of VCTL and of the loop's gate, and go, Rz and Cz from the admittance
  at VCTL.

Figures of the model bench at each corner, from the ``.ci/run`` of b32a7c0 named in the results
table, with pump_core, mean_loop and bias_mirror extracted:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - unit step from Q (mV)
     - 48.8
     - 44.1
     - 54.0
   * - gate capacitance at VBIAS (pF)
     - 2.06
     - 2.27
     - 1.86
   * - OTA gm (uS), offset (mV)
     - 2.17, -0.5
     - 2.08, 3.7
     - 2.12, -4.9
   * - OTA output resistance (Mohm)
     - 38
     - 41
     - 29
   * - low-pass pole, mirror pole (MHz)
     - 8.4, 3.5
     - 7.0, 3.2
     - 10.2, 3.6
   * - Rz (kohm), Cz (pF)
     - 78.6, 8.13
     - 85.1, 9.04
     - 71.5, 7.26
   * - trim gain (uS), trim span over VCTL (uA)
     - 65.8, 84.1
     - 59.4, 58.4
     - 72.3, 96.4
   * - hold resistance (kohm), hold offset (mV), release step (mV)
     - 8.2, 0.6, 6.2
     - 9.8, 1.8, 13.8
     - 7.4, -3.8, 4.1
   * - crossover from gm Gt Rz / (2 pi Cg) (MHz)
     - 0.87
     - 0.74
     - 0.94
   * - RMS error against the transistor burst (mV)
     - 6.3
     - 5.9
     - 6.5
   * - floor of the whole record, model and ideal encoder (dB)
     - 26.9, 30.5
     - 26.6, 30.5
     - 27.8, 30.5

The model agrees with the transistor burst within 6.6 mV RMS at every corner. With Rz at 96 kohm
(``.ci/run`` of ad93bc0) it read 6.2, 7.1 and 6.6 mV at tt, ss and ff, and the floor at ss read
27.6 dB. The slew-assist pair of mean_loop is folded into Iota with the main OTA's low-pass rather
than its own, slower one. The spectral floor is taken at ss, where it reads 26.6 dB, against
27.7 dB with the loop and bias on their schematics and Rz at 96 kohm and 29.3 dB on the circuit
before the still D nodes. Model runs on the ss parameters of the earlier circuit gave 29.4 dB with
each code's pair steps replaced by their mean over the code before, so much of the loss is in how
a step depends on the code before it.

Benches
-------

Every bench is a plain ngspice deck under ``benches/`` that includes ``benches/fixture.sp`` (the
top level with its bench sources and loads), ``benches/fixture_sequencer.sp`` (the same with the
sequencer's mapped cells in Icarus driving CODE and RST) or, for the loop, reset_loop, vswh_loop and trim benches,
the blocks themselves.
The model, logic, reset and flow benches are commands. ``benches/core/slopes.sp``, ``benches/loop/mean.sp`` and ``benches/bias/startup.sp`` are the
benches of the drawn blocks' own configurations, each with the other blocks' schematics included;
the last drives RST and the codes from PWL sources in place of the sequencer. The CPU time of each bench is in the next section.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods
     - What it prints
   * - burst
     - 700
     - wave_error_mv, unit_mv, latency_ns, pump_mw, tx_mw over periods 400 to 700, early_error_mv
       and early_unit_mv over periods 100 to 400, sag_mv over periods 100 to 200, vswh_v and
       vswh_ripple_mv
   * - slopes
     - 100
     - slope_error_unit for each code
   * - slopes300
     - 100 at 3.33 ns
     - slope_error_unit for each code
   * - edges
     - 185
     - reversal_error_unit for both reversals
   * - mean
     - 400
     - offset_mv over periods 300 to 400
   * - startup
     - 530 after a 10 ns ramp, CODE and RST from the synthesised sequencer in Icarus, its reset
       released as the supplies settle (RST falls on period 130)
     - offset_mv over periods 350 to 400 of the record, first_offset_mv and reset_offset_mv over
       periods 0 to 100 and 300 to 400 after RST falls
   * - startup_reset
     - 520 after a 100 ns ramp, idle pairs and RST from PWL sources, RST for the 120 periods of
       the datasheet
     - the same figures
   * - startup_cut
     - 530 after a 300 ns cut of both supplies with 10 ns edges, the sequencer held in reset
       through the cut and released as the supplies return
     - the same figures
   * - recovery
     - 400
     - offset_mv
   * - loop
     - AC
     - phase_margin_deg, crossover_mhz (and the gate resistance in its run folder)
   * - reset_loop
     - AC, RST high
     - phase_margin_deg, crossover_mhz of the reset loop, broken at VCTL
   * - vswh_loop
     - AC, drivers idle and at 30 uA
     - phase_margin_deg, crossover_mhz of the VSWH regulator, broken at its sense pin, the worse
       case of the two
   * - trim
     - DC
     - trim_low_unit, trim_high_unit
   * - model (command)
     - 266 (code pairs) and 700 (burst at 200 ps), then the model on 700 and on 8256
     - rms_error_mv, floor_db, ideal_floor_db and the model's parameters
   * - logic (command, Icarus)
     - about 730 of the sequencer and the model
     - failures, with the codes, idle pairs and idle drift it checked
   * - reset (command, Icarus)
     - about 210
     - unknown_outputs
   * - flow (command)
     - the stock sky130hd flow
     - slack_ns, violations
   * - levels
     - 234
     - the local +7 and -7 slopes at 0.6, 0.9 and 1.2 V of gate, their spreads and spread_unit,
       the larger of the two

CPU time
--------

Every bench is a single ngspice run on one thread, except the model bench, which runs its
transistor burst beside its characterisation, and its CPU time grows with the periods simulated and
the devices in the netlist. The mismatch samples at tt (20 of the slopes bench and 10 of the mean
bench) make up about a fifth of the sign-off, and the burst, start-up and model benches are the
longest single runs. The start-up bench runs the sequencer's mapped cells in Icarus through
d_cosim, and its event-driven bridges double the time points of each period. The table gives each
run's time from its deck or command to its last log in the ``.ci/run`` on a clean clone of
b32a7c0, with the four configurations running as the Makefile orders them on 8 cores, and the sum
over the runs that CI makes. That ``.ci/run`` took 18.0 minutes and 126.5 CPU minutes (the shell's
``time`` around it). Its rows ran for 14.5 minutes, and its planted faults for 3.3 minutes with
the drawn blocks' configurations beside them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Per run (min)
     - Sum (min)
   * - burst
     - 3
     - 4.2 to 4.5
     - 13.0
   * - slopes
     - 23
     - 0.6 to 0.9
     - 15.6
   * - slopes300
     - 3
     - 0.6 to 0.8
     - 2.0
   * - edges
     - 3
     - 1.2 to 1.5
     - 4.0
   * - levels
     - 3
     - 1.4 to 1.7
     - 4.6
   * - mean
     - 13
     - 1.2 to 1.9
     - 17.5
   * - startup
     - 3
     - 5.4 to 5.7
     - 16.6
   * - startup_cut
     - 3
     - 4.0 to 5.0
     - 13.6
   * - startup_reset
     - 3
     - 1.8 to 2.1
     - 5.8
   * - recovery
     - 3
     - 1.4 to 1.5
     - 4.4
   * - model
     - 3, and 1 at ss for the sink_weight fault
     - 3.4 to 3.6
     - 10.5 and the fault
   * - loop, reset_loop, vswh_loop, trim
     - 24 (loop at 3 corners and 12 crossings), and 3 of loop for the loop_polarity fault
     - under 0.1
     - 1.3
   * - logic, reset
     - 2, and 1 of logic for the idle_pattern fault
     - under 0.1
     - 0.0
   * - flow
     - 1, on two cores
     - 1.8
     - 1.8
   * - slopes of ``signoff/pump_core.toml``
     - 3
     - 0.8 to 1.0
     - 2.7
   * - mean of ``signoff/mean_loop.toml``
     - 3
     - 1.1 to 1.2
     - 3.6
   * - startup of ``signoff/bias_mirror.toml`` (PWL sources)
     - 3
     - 1.5 to 1.8
     - 5.0

The runs of this machine are not steady, so times compare only within one run. The ``.ci/run`` of
ad93bc0 took 43.6 minutes and 294.0 CPU minutes on a slower machine, where its burst bench took 13.5
to 14.2 minutes a run. The start-up benches that run the sequencer in Icarus cost two to three
times the PWL one of the same length. On two cores this sign-off would take about an hour.

The slope, edge and burst benches keep a 50 ps step, because the gate is read at the kink between
two periods, while the mean, recovery and startup benches run at 500 ps and the model's own burst
at 200 ps, and every configuration sets ngspice's reltol to 2e-3 (design notes, sections Benches
and Model).
