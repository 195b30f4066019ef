Crossings
=========

The sign-off corners put slow devices with slow passives at the low supply and cold, and fast
devices with fast passives at the high supply and hot. The specification's ranges also allow the
crossings below, so each block's shortest bench was run once at each of them, outside CI, with
``make crossings`` (configuration ``crossings/crossings.toml``). Every figure on this page is from
that run, made on 2026-12-21 with the circuits of commit cc002bc, with pump_core extracted from its
layout and every other block on its schematic.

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

Figures
-------

The limit column is the specification's row that the figure serves, or the plan's budget line
for the block benches. The edges row is specified at ss alone, so its figures here are for
information.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - trim, trim_low_unit (worst)
     - at most 0.1
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - trim, trim_high_unit (least)
     - at least 1.9
     - 2.44
     - 3.00
     - 2.78
     - 3.59
   * - loop, phase_margin_deg
     - at least 55
     - 61.7
     - 62.0
     - 59.9
     - 64.4
   * - loop, crossover_mhz
     - 0.5 to 1.5
     - 0.97
     - 1.09
     - 1.04
     - 0.97
   * - slopes, slope_error_unit (worst)
     - +-0.15
     - -0.072
     - -0.111
     - -0.080
     - -0.098
   * - edges, reversal_error_unit (worst)
     - +-0.3 (at ss)
     - -0.112
     - -0.261
     - -0.155
     - -0.245
   * - startup, offset_mv
     - +-20
     - 7.5
     - 0.2
     - 6.0
     - -5.6
   * - timing_block, latency_cross_ns
     - 0.85 (CLK to switch, at ss)
     - 0.52
     - 0.37
     - 0.52
     - 0.28
   * - timing_block, capture_errors and missing_events
     - 0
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

Startup at fast_rc_high
-----------------------

In the first run of these crossings, with the circuits of commit f4495e7, the startup bench
missed its row at fast devices with high resistors and capacitors (42.5 mV against +-20 mV). The
cascode bias was still settling when RST fell, and the reset loop was ringing. Both were mended
(design notes, "Cascode bias slow to start" and "Reset loop without a zero"), and the same bench
now reads -5.6 mV there. Every other figure of that first run was within its row, and the
slopes figures of this run are worse by up to 0.01 unit because the slopes bench now measures
its settled third round.

Startup with the sequencer
--------------------------

Since these crossings were run, the startup bench takes CODE and RST from the sequencer's
synthesised netlist on sky130_fd_sc_hd cells instead of PWL sources. It was run again at the four
crossings on 2026-12-21 with the circuits of commit 2c50402 and reads 8.3, 0.4, 6.2 and -6.0 mV at
slow_cold, fast_hot_low, slow_rc_low and fast_rc_high, against +-20 mV. The other benches of this
page do not include the sequencer and were not run again.
