* nampulse driven by its sequencer on sky130_fd_sc_hd cells
.include circuits/nampulse_top.sp
.include $ROOT/build/sequencer/nampulse_sequencer.sp

xdut VDD VTX 0 iref vbias rst clk code0 code1 code2 gate txd nampulse_top

* sequencer, idle with no code offered
xsequencer reset clk 0 0 0 0 code_ready code0 code1 code2 rst 0 0 VDD VDD nampulse_sequencer

* wire estimates from the sequencer to the pins
cw_code0 code0 0 5f
cw_code1 code1 0 5f
cw_code2 code2 0 5f
cw_rst rst 0 5f

.include benches/bench_parts.sp

* clock and sequencer reset through 50 ohm
rclk clk_drv clk 50
rreset reset_drv reset 50
