# nampulse

nampulse is a hard IP on SKY130 that shapes the gate of a 5 V ultrasound transmit device with a
piecewise-linear waveform. It is a Riemann pump: every 5 ns (200 MS/s) a 3-bit slope code steers
binary current sinks of 2, 4 and 8 i0 against a PMOS cascode source of 8 i0, so the 2 pF gate node
integrates a slope of +-1, 3, 5 or 7 units (i0 = 20 uA, one unit is 10 V/us or 50 mV a sample).
A Python encoder picks each code greedily to follow the wanted waveform, and a slow loop trims one
unit of sink current so that the mean gate voltage sits on the VBIAS pin. Unlike a level-shifted
pulser, the gate can follow any band-limited waveform up to 25 MHz, so harmonics can be kept out
of the band and the amplitude can be apodized.

```
RST -------------------------------------------------------+------------------+
CODE[2:0] --> retime_latch x3 --> switch_driver x3 --SW,SWB--+                  |
CLK ------> clock_buffer ---^                                |                  |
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
Figures from `signoff run signoff/nampulse.toml` in `.ci/run` on a clean clone (2026-12-20); every figure is from the schematic. "Where" is the corner (or mismatch sample) of the worst value.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| gate voltage at sample instants against the reconstruction, peak | at most 30 | 24.534 | mV | tt | met on the schematic |
| gate voltage at sample instants against the reconstruction, peak, every corner | at most 60 | 45.806 | mV | ff | met on the schematic |
| each of the 8 slopes against ideal after an endpoint fit | at least -0.15, at most 0.15 | -0.050195 | unit | ff | met on the schematic |
| slope set in the fixed-seed mismatch run | at least -0.15, at most 0.15 | -0.083025 | unit | tt sample 16 | met on the schematic |
| step after a +7/-7 reversal against the held step | at least -0.3, at most 0.3 | 0.37611 | unit | ss | missed on the schematic |
| mean gate voltage against the bias pin, zero-mean code stream | at least -20, at most 20 | -8.6852 | mV | ff | met on the schematic |
| mean hold in the fixed-seed mismatch run | at least -20, at most 20 | 8.4478 | mV | tt sample 6 | met on the schematic |
| mean regulation loop phase margin | at least 55 | 64.841 | deg | ff | met on the schematic |
| mean regulation loop crossover frequency | at least 0.5, at most 1.5 | 1.1133 | MHz | ff | met on the schematic |
| mean gate voltage against the bias pin after a 400-period settle from power-up | at least -20, at most 20 | 7.6952 | mV | ss | met on the schematic |
| pump supply power at 200 MS/s during the burst | at most 3 | 0.85634 | mW | tt | met on the schematic |
| transmit rail power during the burst, reported | no limit | 0.77679 | mW | tt | measured on the schematic (stretch) |
| RMS difference of the model from the transistor waveform over the burst | at most 10 | - | mV | - | not measured |
| highest in-band non-carrier bin below each carrier, on the model | at least 26 | - | dB | - | not measured |
| spectral floor on the model, stretch | at least 32 | - | dB | - | not measured (stretch) |
| slope set at 300 MS/s, stretch | at least -0.15, at most 0.15 | 0.03716 | unit | ss | met on the schematic (stretch) |
| self-checking logic bench around the model, failures | at most 0 | - |  | - | not measured |
| unknown outputs after reset in Icarus | at most 0 | - |  | - | not measured |
| worst setup and hold slack at the slow and fast corners with a 5% derate | at least 0 | - | ns | - | not measured |
| routing and DRC violations after the stock flow | at most 0 | - |  | - | not measured |
| trim current with VCTL at 0.35 V, gate at 0.55 V and at 1.25 V | at most 0.1 | 0.15408 | unit | ff | missed on the schematic |
| trim current with VCTL at VDD - 0.35 V, gate at 0.55 V and at 1.25 V | at least 1.9 | 1.9675 | unit | ss | met on the schematic |
| mean gate against the bias pin after a 60-period RST pulse given while the loop sits at its rail | at least -20, at most 20 | 12.141 | mV | ss | met on the schematic |
<!-- end of results -->

The reset_recovery row starts from the operating point that a static +7 code leaves with RST low.
No trim setting takes seven units, so VCTL sits on a rail there at every corner, and the bench then
pulses RST for 60 periods. With the present circuits VCTL reads 0.2 mV at tt, 1.620 V at ss and
1.967 V at ff in that operating point. The table's figure for that row is from the earlier start
(a static +1 code, which left the loop balanced at ff with VCTL at 0.99 V). Single `signoff sim`
runs of the present bench on the schematic read 1.2 mV at tt, 7.5 mV at ss and -7.3 mV at ff.
The figures in the table are from the schematic. No layout is drawn yet, and the behavioural
model, the sequencer and its flow are not built yet; those rows are on the open list. The plot
below is the typical burst (gate against the encoder's reconstruction), written by
`python3 -m nampulse.plot` from the `burst` bench at tt on the schematic.

![Typical burst, schematic](doc/burst_tt.png)

## Use

Two commands do all of the set-up. The first runs the typical burst on the schematic, prints its
figures and writes `build/burst_tt.png` (gate against the encoder's reconstruction). The second
runs the product tests and then the whole sign-off.

    make burst
    make test

`make block BENCH=slopes CORNER=ss` runs one bench at one corner while designing, and
`make blockbench BENCH=levels CORNER=ss` one of the block benches. `make layout` draws pump_core
into `build/layout/` (the other targets call it), and `make crossings` runs each block's shortest
bench at the crossings of the specification's ranges, outside CI (see `doc/crossings.rst`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`).
`make test` draws pump_core and ends with `signoff run` on each configuration in `signoff/`.
`signoff/pump_core.toml` checks the drawn core alone (DRC in KLayout and Magic, LVS against
`circuits/pump_core.sp`, the planted layout fault, and the slope set with the core extracted).
`signoff/nampulse.toml` runs every bench at the typical, slow and fast corners and in fixed-seed
mismatch, with pump_core extracted from its layout and the other blocks on their schematics, and
holds each figure to the limits in `signoff/nampulse.limits.toml`. The last line of each run is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list
in `signoff/pending`, which also names the parts that are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and nampulse_top |
| benches/ | plain ngspice decks; benches/blocks/ holds the block benches, benches/core/ the deck of the drawn core |
| layout/ | the Magic script that draws pump_core, and the script that pictures it |
| crossings/ | the configuration of the crossing runs, outside the sign-off |
| nampulse/ | encoder, stimulus writer, measurements and plots (Python, numpy and scipy) |
| tests/ | product tests; tests/cases/ holds the burst case, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |

`signoff/nampulse.limits.toml` and `signoff/pump_core.limits.toml` are copies of the locked limits
and are never edited here. The results table above is written by `python3 -m nampulse.results` from
the tables that `signoff run` leaves in `build/signoff/*/spec/table.md`, `doc/burst_tt.png` by
`python3 -m nampulse.plot`, and `doc/pump_core_layout.png` by `layout/plot_layout.py` (KLayout's
Python) from the built GDS. The stimulus under `build/stimulus` is written by
`python3 -m nampulse.stimulus` from `tests/cases/burst.toml` before any bench runs.
