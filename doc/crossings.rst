Crossings
=========

The sign-off corners put slow devices with slow passives at the low supply and cold, and fast
devices with fast passives at the high supply and hot. The specification's ranges also allow the
crossings below, so each block's shortest bench was run once at each of them, outside CI, with
``make crossings`` (configuration ``crossings/crossings.toml``). Every figure in the table is from
its last run, made on 2026-12-22 with the circuits and benches of commit b32a7c0, with pump_core,
mean_loop and bias_mirror extracted from their layouts and every other block on its schematic,
except the two loop rows marked as run on the schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - -10 C
     - typical
   * - fast_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - slow_rc_low
     - ss
     - 1.62 V
     - -10 C
     - low
   * - fast_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - fast_cold
     - ff
     - 1.98 V
     - -10 C
     - low

Figures
-------

The limit column is the specification's row that the figure serves, or the plan's budget line
for the block benches. The edges figures are held to the specification's 0.3 unit, as the project's own
edge_fidelity_corners row holds them at every sign-off corner. The loop bench is held to the
specification's two stability rows here (marked "row"), so a crossing that misses them fails
``make crossings``, and it runs once more with every block on its schematic, as the stability row
asks.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
     - fast_cold
   * - trim, trim_low_unit (worst)
     - at most 0.1
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - trim, trim_high_unit (least)
     - at least 1.9
     - 2.44
     - 3.02
     - 2.79
     - 3.60
     - 4.37
   * - loop, phase_margin_deg
     - at least 55 (row)
     - 59.0
     - 59.1
     - 56.8
     - 61.4
     - 57.5
   * - loop, crossover_mhz
     - 0.5 to 1.5 (row)
     - 0.80
     - 0.91
     - 0.87
     - 0.81
     - 1.21
   * - loop on the schematics, phase_margin_deg
     - at least 55 (row)
     - 60.5
     - 60.8
     - 58.3
     - 63.1
     - 59.1
   * - loop on the schematics, crossover_mhz
     - 0.5 to 1.5 (row)
     - 0.87
     - 1.01
     - 0.96
     - 0.88
     - 1.34
   * - reset_loop, phase_margin_deg
     - at least 45
     - 82.3
     - 67.6
     - 84.8
     - 59.9
     - 61.5
   * - vswh_loop, phase_margin_deg
     - at least 45
     - 75.1
     - 75.3
     - 74.5
     - 75.0
     - 70.7
   * - slopes, slope_error_unit (worst)
     - +-0.15
     - -0.040
     - -0.047
     - -0.038
     - -0.058
     - -0.053
   * - edges, reversal_error_unit (worst)
     - +-0.3
     - -0.074
     - -0.081
     - 0.080
     - -0.095
     - -0.049
   * - startup, offset_mv
     - +-20
     - 8.0
     - 0.0
     - 5.0
     - -9.2
     - -3.6
   * - startup, reset_offset_mv
     - +-20
     - 4.5
     - 0.0
     - 3.6
     - -6.4
     - -2.7
   * - timing_block, latency_cross_ns
     - 0.85 (CLK to switch, at ss)
     - 0.59
     - 0.45
     - 0.62
     - 0.35
     - 0.34
   * - timing_block, skew_cross_ps
     - 20 (between bits)
     - 17.4
     - 14.3
     - 16.2
     - 10.3
     - 9.4
   * - timing_block, vswh_v
     - D node near 0.38 V below it
     - 1.17
     - 1.06
     - 1.12
     - 1.19
     - 1.09
   * - timing_block, capture_errors and missing_events
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - tx_block, gate_cap_min_ff to gate_cap_max_ff
     - at most 80, change at most 20
     - 53.7 to 70.5
     - 64.9 to 74.6
     - 53.7 to 70.5
     - 64.5 to 70.1
     - 63.3 to 70.7

Fast and cold
-------------

The first four crossings held no fast and cold corner, and there the mean loop crossed at
1.566 MHz on the schematic with the circuits of a9c338f, over the 1.5 MHz of the stability row
(design notes, "Crossover at ff and cold"). The corner fast_cold was added with the loop rows,
and Rz was lowered from 96 to 80 kohm. Against the run before, the loop now crosses 0.13 to
0.15 MHz lower at the first four crossings, and its phase margin at slow_rc_low reads 56.8 deg
extracted against 59.0 deg. The startup bench now ramps the supplies in 10 ns and holds RST for
the sequencer's 130 periods, so its offset_mv is no longer comparable with the runs below.

Startup at fast_rc_high
-----------------------

In the first run of these crossings, with the circuits of commit f4495e7, the startup bench
missed its row at fast devices with high resistors and capacitors (42.5 mV against +-20 mV). The
cascode bias was still settling when RST fell, and the reset loop was ringing. Both were mended
(design notes, "Cascode bias slow to start" and "Reset loop without a zero"), and the same bench
then read -5.6 mV there. Every other figure of that first run was within its row, and the
slopes figures of this run are worse by up to 0.01 unit because the slopes bench now measures
its settled third round.

Startup with the sequencer
--------------------------

The startup bench takes CODE and RST from the sequencer's synthesised netlist on sky130_fd_sc_hd
cells. Before the table above it was run at the four crossings on 2026-12-21 with the circuits of
commit 2c50402 and read 8.3, 0.4, 6.2 and -6.0 mV at slow_cold, fast_hot_low, slow_rc_low and
fast_rc_high.

Saturated switch pairs
----------------------

An earlier run followed the change to saturated switch pairs on VSWH, which touched pump_core,
bias_mirror, switch_driver and retime_latch, so every bench of the page was run again, with the
reset loop's and the VSWH regulator's stability benches added. VSWH follows the resistor corner,
because the D target is i0 across a res_high_po: 1.12 V at slow_rc_low and 1.19 V at fast_rc_high,
against 1.22 and 1.09 V at the sign-off ss and ff corners. Every figure is within its row. The
startup figure at fast_rc_high moved from -6.0 to -10.7 mV.

Drawn loop and bias
-------------------

The run before the last followed the drawing of mean_loop and bias_mirror and the cheaper benches of f286ab1:
ngspice at reltol 2e-3, one slope round after the settle, a 100-period settle on the edges bench
and the sequencer's mapped cells in Icarus (design notes, section Benches). Every figure is within
its row. The startup figure read -11.8 mV at fast_rc_high (-10.7 mV in the run before) and 0.3 mV
at slow_cold (6.0 mV). The worst slope errors were 0.003 to 0.019 unit smaller, as at the sign-off
corners, and the worst reversal error at slow_cold reads -0.074 unit (0.038 unit before).
