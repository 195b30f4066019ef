* nampulse driven by its sequencer, whose mapped cells run in Icarus through d_cosim
.include circuits/nampulse_top.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut VDD VTX 0 iref vbias rst clk code0 code1 code2 gate txd nampulse_top

* sequencer, idle with no code offered
* Its inputs switch at half the corner's supply. The 0.5 ns delay stands for the registers' clock to
* output, and each output leaves through a kit buffer on VDD, so the pins see a real output
* stage that follows the supply ramp.
asequencer_in [reset clk] [reset_logic clock_logic] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asequencer [reset_logic clock_logic] [rst_logic code2_logic code1_logic code0_logic] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/nampulse_sequencer.vvp"] delay=0.5n
asequencer_out [rst_logic code0_logic code1_logic code2_logic] [rst_cell code0_cell code1_cell code2_cell] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n)
xbuffer_rst rst_cell 0 0 VDD VDD rst sky130_fd_sc_hd__buf_1
xbuffer_code0 code0_cell 0 0 VDD VDD code0 sky130_fd_sc_hd__buf_1
xbuffer_code1 code1_cell 0 0 VDD VDD code1 sky130_fd_sc_hd__buf_1
xbuffer_code2 code2_cell 0 0 VDD VDD code2 sky130_fd_sc_hd__buf_1

* clock pins of the 13 flip-flops and an inverter, from the cells' Liberty
cw_clock clk 0 25f

* wire estimates from the sequencer to the pins
cw_code0 code0 0 5f
cw_code1 code1 0 5f
cw_code2 code2 0 5f
cw_rst rst 0 5f

.include benches/bench_parts.sp

* clock and sequencer reset through 50 ohm
rclk clk_drv clk 50
rreset reset_drv reset 50
