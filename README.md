# nampulse

nampulse is a hard IP on SKY130 that shapes the gate of a 5 V ultrasound transmit device with a
piecewise-linear waveform. It is a Riemann pump: every 5 ns (200 MS/s) a 3-bit slope code steers
binary current sinks of 2, 4 and 8 i0 against a PMOS cascode source of 8 i0, so the 2 pF gate node
integrates a slope of +-1, 3, 5 or 7 units (i0 = 20 uA, one unit is 10 V/us or 50 mV a sample).
A Python encoder picks each code greedily to follow the wanted waveform, and a slow loop trims one
unit of sink current so that the mean gate voltage sits on the VBIAS pin. The switch pairs swing
between VSS and VSWH, a supply that tracks the switches, so they stay saturated and the node
above each sink moves by under 30 mV, whichever bits toggle and wherever the gate is. Unlike a
level-shifted pulser, the gate can follow any band-limited waveform up to 25 MHz, so harmonics can be kept out
of the band and the amplitude can be apodized.

```
RST -------------------------------------------------------+------------------+
CODE[2:0] --> retime_latch x3 --> switch_driver x3 --SW,SWB--+                  |
CLK ------> clock_buffer ---^             ^ VSWH             |                  |
               bias_mirror ---------------+                  |                  |
                                            +----------------v--------------+   |
IREF --> bias_mirror --VBP,VBPC----------> | pump_core                      |   |
             |   \-----VBN,VBNC----------> |  PMOS cascode source, 8 i0     |   |
             |                              |  NMOS cascode sinks 2, 4, 8 i0 |--GATE--> tx_stage --TXD--> piezo (bench)
             |                     VCTL --> |  with switch pairs             |   |
             |                              |  V-to-I trim sink 0..2 i0      |   |
             |                              |  MIM gate capacitor            |   |
             |                              +-------------------------------+   |
             +--VREF, ITAIL--> mean_loop (RC low-pass, 5T OTA, Rz + Cz, RST) <--+
VBIAS -----------------------------^
```

## Results

<!-- results: written by python3 -m nampulse.results, do not edit -->
Figures from `signoff run` on each configuration in `.ci/run` on a clean clone of b32a7c0 (2026-12-22); pump_core, mean_loop and bias_mirror are extracted from their layouts in every configuration that lists them, every other block is on its schematic, and the model rows are judged on the model characterised from those netlists. "Where" is the corner (or mismatch sample) of the worst value.

| Configuration | Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| pump_core | each of the 8 slopes against ideal after a two-point endpoint fit, pump_core extracted | at least -0.15, at most 0.15 | -0.055899 | unit | ff | met |
| mean_loop | mean gate voltage against the bias pin, zero-mean code stream, mean_loop extracted | at least -20, at most 20 | 13.303 | mV | ss | met |
| bias_mirror | mean gate voltage against the bias pin after a 400-period settle from power-up, bias_mirror extracted | at least -20, at most 20 | 10.636 | mV | ss | met |
| nampulse | gate voltage at sample instants against the reconstruction, peak | at most 30 | 11.514 | mV | tt | met on the schematic |
| nampulse | gate voltage at sample instants against the reconstruction, peak, every corner | at most 60 | 13.434 | mV | ff | met on the schematic |
| nampulse | each of the 8 slopes against ideal after an endpoint fit | at least -0.15, at most 0.15 | -0.052396 | unit | ff | met on the schematic |
| nampulse | slope set in the fixed-seed mismatch run | at least -0.15, at most 0.15 | -0.072652 | unit | tt sample 2 | met on the schematic |
| nampulse | step after a +7/-7 reversal against the held step | at least -0.3, at most 0.3 | -0.012799 | unit | ss | met on the schematic |
| nampulse | mean gate voltage against the bias pin, zero-mean code stream | at least -20, at most 20 | -9.1636 | mV | ff | met on the schematic |
| nampulse | mean hold in the fixed-seed mismatch run | at least -20, at most 20 | 10.858 | mV | tt sample 7 | met on the schematic |
| nampulse | mean regulation loop phase margin | at least 55 | 58.058 | deg | ff | met on the schematic |
| nampulse | mean regulation loop crossover frequency | at least 0.5, at most 1.5 | 0.73887 | MHz | ss | met on the schematic |
| nampulse | mean gate voltage against the bias pin after a 400-period settle from power-up | at least -20, at most 20 | 11.314 | mV | ss | met on the schematic |
| nampulse | pump supply power at 200 MS/s during the burst | at most 3 | 1.1006 | mW | tt | met on the schematic |
| nampulse | transmit rail power during the burst, reported | no limit | 0.78418 | mW | tt | measured on the schematic (stretch) |
| nampulse | RMS difference of the model from the transistor waveform over the burst | at most 10 | 6.5369 | mV | ff | met |
| nampulse | highest in-band non-carrier bin below each carrier, on the model | at least 26 | 26.639 | dB | ss | met |
| nampulse | spectral floor on the model, stretch | at least 32 | 26.639 | dB | ss | missed (stretch) |
| nampulse | slope set at 300 MS/s, stretch | at least -0.15, at most 0.15 | 0.017679 | unit | tt | met on the schematic (stretch) |
| nampulse | self-checking logic bench around the model, failures | at most 0 | 0 |  | tt | met |
| nampulse | unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | met |
| nampulse | worst setup and hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1132 | ns | tt | met |
| nampulse | routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | met |
| nampulse | gate against the reconstruction over periods 100 to 400 of the burst, peak, offset and unit fitted there | at most 30 | 14.399 | mV | tt | met on the schematic |
| nampulse | gate against the reconstruction over periods 100 to 400 of the burst, peak, every corner | at most 60 | 36.621 | mV | ff | met on the schematic |
| nampulse | mean gate against the bias pin over periods 300 to 400 after RST falls, sequencer released as the supplies settle after a 10 ns ramp | at least -20, at most 20 | 7.1597 | mV | ss | met on the schematic |
| nampulse | mean gate against the bias pin over periods 300 to 400 after RST falls, RST held for the datasheet's 120 periods after a 100 ns ramp | at least -20, at most 20 | 7.0955 | mV | ss | met on the schematic |
| nampulse | mean gate against the bias pin over periods 300 to 400 after RST falls, after a 300 ns cut of the supplies with the sequencer in reset | at least -20, at most 20 | 7.2171 | mV | ss | met on the schematic |
| nampulse | step after a +7/-7 reversal against the held step, every corner | at least -0.3, at most 0.3 | -0.10872 | unit | ff | met on the schematic |
| nampulse | mean gate against the bias pin after a 60-period RST pulse from the point a static +7 code leaves with RST low, VCTL on a rail | at least -20, at most 20 | -7.6562 | mV | ff | met on the schematic |
| nampulse | larger of the +7 and -7 slope spreads over 0.6, 0.9 and 1.2 V of gate | at most 0.2 | 0.25316 | unit | ss | missed on the schematic |
| nampulse | mean regulation loop phase margin at 1.62 and 1.98 V and at -10 and 85 C | at least 55 | 57.508 | deg | ff temp=-10 vdd=1.98 | met on the schematic |
| nampulse | mean regulation loop crossover at 1.62 and 1.98 V and at -10 and 85 C | at least 0.5, at most 1.5 | 0.59533 | MHz | ss temp=85 vdd=1.62 | met on the schematic |
| nampulse | reset loop phase margin with RST high, broken at the reset amplifier's output | at least 45 | 63.643 | deg | ff | met on the schematic |
| nampulse | VSWH regulator phase margin, broken at its sense pin, drivers idle and at 30 uA | at least 45 | 72.589 | deg | tt | met on the schematic |
| nampulse | trim current with VCTL at 0.35 V, gate at 0.55 V and at 1.25 V | at most 0.1 | 0.0086477 | unit | ff | met |
| nampulse | trim current with VCTL at VDD - 0.35 V, gate at 0.55 V and at 1.25 V | at least 1.9 | 2.1797 | unit | ss | met |
<!-- end of results -->

Every row of `signoff/nampulse.toml` ran with pump_core, mean_loop and bias_mirror extracted from
their layouts (Magic, C only) and the other blocks on their schematics: signoff's status column
reads "on the schematic" for this configuration, while the netlists it simulated for the three
drawn blocks (`netlists/*.spice` in its run folder) are the ones Magic extracted. The model rows
are judged on the real-number model, which the model bench characterises from those same netlists
at each corner. `signoff/pump_core.toml`, `signoff/mean_loop.toml` and `signoff/bias_mirror.toml`
each ended SIGNOFF PASS (DRC clean in KLayout and Magic, LVS matched, the layout fault caught, the
block's row met with it extracted), and `signoff/nampulse.toml` SIGNOFF OPEN with one failing item
on `signoff/pending`: level_spread, a row of the project's own, where the +7 slope (every sink
steered off) spreads 0.253 and 0.205 unit over the gate range at ss and tt against 0.2 (0.195 at
ff). The tt figure read 0.199 before Rz was lowered from 96 to 80 kohm (design notes, Crossover at
ff and cold). Three attempts are recorded in `doc/design_notes.rst` (section Still D nodes). The pending list also
names the three blocks whose locked layout rows wait for their drawings (clock_buffer,
retime_latch and switch_driver). Every row of the specification is met, and the spectral floor at
ss reads 26.6 dB against 26. The three planted faults of `signoff/nampulse.toml`
were caught (the spectral floor fell to 6.0 dB at ss with one cell missing from the 8 i0 sink, the
logic bench counted 217 failures with the broken idle pair, and the OTA pair with its drains
exchanged read 46.7 to 49.1 degrees).

That `.ci/run` took 18.0 minutes and 126.5 CPU minutes on 8 cores, inside the 30 minutes that CI
aims at, on a machine faster than that of earlier records (the datasheet's CPU section keeps the
time of each bench). The start-up rows hold RST for the datasheet's 120 periods after the supplies
settle, or for the sequencer's 130, after 10 ns and 100 ns ramps and after a 300 ns cut of both
supplies, and the mean loop's two stability rows are held at every crossing of 1.62 and 1.98 V
with -10 and 85 C besides the sign-off corners.

The reset_recovery row starts from the operating point that a static +7 code leaves with RST low,
which no trim setting absorbs, so VCTL starts on a rail at every corner. The crossings of the
specification's ranges are in `doc/crossings.rst`, run with the three drawn blocks extracted. The plot below is the typical burst (gate
against the encoder's reconstruction), written by `python3 -m nampulse.plot` from the `burst` run
at tt of that CI run, and `doc/datasheet.rst` holds the other plots of the same run.

![Typical burst, pump_core, mean_loop and bias_mirror extracted](doc/burst_tt.png)

![pump_core layout](doc/pump_core_layout.png)

![mean_loop layout](doc/mean_loop_layout.png)

![bias_mirror layout](doc/bias_mirror_layout.png)

## Use

Two commands do all of the set-up. The first draws the three drawn blocks, runs the typical burst
with them extracted and the other blocks on their schematics, prints its figures and writes
`build/burst_tt.png` (gate against the encoder's reconstruction). The second runs the product tests
and then the whole sign-off.

    make burst
    make test

`make block BENCH=slopes CORNER=ss` runs one bench at one corner while designing, and
`make blockbench BENCH=timing_block CORNER=ss` one of the block benches. `make model CORNER=ss` runs the
model bench (characterisation, transistor burst and the model's spectrum), `make logic` the
sequencer's two Icarus benches, `make flow` the sequencer through the sky130hd flow, `make
sequencer` writes the sequencer's gate-level Verilog and compiles it for the start-up bench's d_cosim, and `make
encoder-sweep` takes the ideal encoder's floor over seeded tone sets for each dither setting. `make layout` draws pump_core,
mean_loop and bias_mirror into `build/layout/` (the other targets call it), and `make crossings` runs each block's shortest
bench at the crossings of the specification's ranges, outside CI (see `doc/crossings.rst`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`),
and the machine's ngspice (with its Icarus link for d_cosim), Magic, Icarus Verilog, Yosys and OpenROAD-flow-scripts (in
`$FLOW_HOME`, default `/opt/orfs/flow`) with the sky130A kit in `$PDK_ROOT`.
`make test` draws the three drawn blocks (pump_core, mean_loop and bias_mirror) and ends with
`signoff run` on each configuration in `signoff/`. `signoff/nampulse.toml` runs every bench at the
typical, slow and fast corners and in fixed-seed mismatch, with the three drawn blocks extracted from
their layouts and the other blocks on their schematics, and holds each figure to the limits in
`signoff/nampulse.limits.toml`. `signoff/pump_core.toml`, `signoff/mean_loop.toml` and
`signoff/bias_mirror.toml` check each drawn block alone: DRC in KLayout and Magic, LVS against its
schematic in `circuits/`, its planted layout fault, and one row with the block extracted and the
others on their schematics (the slope set, the mean hold and the start-up offset). The drawn
blocks' configurations start once the IP's has reached its planted faults, whose model run at ss
leaves most cores idle. The last line of each run is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which also names
the parts that are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and nampulse_top |
| benches/ | plain ngspice decks; benches/blocks/ holds the block benches, benches/core/, benches/loop/ and benches/bias/ the decks of the drawn blocks' own configurations, benches/logic/ the sequencer's Icarus benches |
| layout/ | one Magic script a drawn block, the drawing helpers they share, and the script that pictures a block |
| crossings/ | the configuration of the crossing runs, outside the sign-off |
| nampulse/ | encoder, stimulus writer, measurements, the model bench and plots (Python, numpy and scipy) |
| model/ | the real-number SystemVerilog model and the bench that runs it on a code file |
| rtl/ | the sequencer (SystemVerilog) and the script that maps it to the kit's cells as gate-level Verilog |
| flow/ | the sequencer's sky130hd flow script, its constraints and its figure script |
| tests/ | product tests; tests/cases/ holds the burst case, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |

`signoff/nampulse.limits.toml`, `signoff/pump_core.limits.toml`, `signoff/mean_loop.limits.toml` and
`signoff/bias_mirror.limits.toml` are copies of the locked limits and are never edited here. The results table above is written by `python3 -m nampulse.results` from
the tables that `signoff run` leaves in `build/signoff/*/spec/table.md` (the datasheet's copy too),
`doc/burst_tt.png` by `python3 -m nampulse.plot`, the slope-set, loop-gain, model-spectrum and
level plots by `python3 -m nampulse.figures` from the same run's folders (the level plot's dotted
curves from levels runs of the former circuit, given with `--levels-before`), and the three layout pictures
(`doc/*_layout.png`) by `layout/plot_layout.py` (KLayout's Python) from the built GDS (`make layout-plot`). The stimulus under `build/stimulus` is written by
`python3 -m nampulse.stimulus` from `tests/cases/burst.toml` before any bench runs.
