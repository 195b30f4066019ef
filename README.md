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
<!-- end of results -->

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

`make block BENCH=slopes CORNER=ss` runs one bench at one corner while designing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`).
`make test` ends with `signoff run signoff/nampulse.toml`, which runs every bench at the typical,
slow and fast corners and in fixed-seed mismatch, and holds each figure to the limits in
`signoff/nampulse.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which also names
the parts that are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and nampulse_top |
| benches/ | plain ngspice decks; benches/blocks/ holds the block benches |
| nampulse/ | encoder, stimulus writer, measurements and plots (Python, numpy and scipy) |
| tests/ | product tests; tests/cases/ holds the burst case, tests/faults/ the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |

`signoff/nampulse.limits.toml` is a copy of the locked limits and is never edited here. The
results table above is written by `python3 -m nampulse.results` from the table that
`signoff run` leaves in `build/signoff/nampulse/spec/table.md`, and `doc/burst_tt.png` by
`python3 -m nampulse.plot`. The stimulus under `build/stimulus` is written by
`python3 -m nampulse.stimulus` from `tests/cases/burst.toml` before any bench runs.
