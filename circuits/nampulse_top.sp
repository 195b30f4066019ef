* nampulse gate driver, top level
.subckt nampulse_top VDD VTX VSS IREF VBIAS RST CLK CODE0 CODE1 CODE2 GATE TXD

* clock and retiming
xclock CLK clk_buf clkb_buf VDD VSS clock_buffer
xlatch0 CODE0 clk_buf clkb_buf q0 qb0 VDD VSS retime_latch
xlatch1 CODE1 clk_buf clkb_buf q1 qb1 VDD VSS retime_latch
xlatch2 CODE2 clk_buf clkb_buf q2 qb2 VDD VSS retime_latch

* switch drivers, scaled to their pairs
xdriver0 q0 qb0 sw0 swb0 vswh VSS switch_driver scale=1
xdriver1 q1 qb1 sw1 swb1 vswh VSS switch_driver scale=2
xdriver2 q2 qb2 sw2 swb2 vswh VSS switch_driver scale=4

* bias, pump and loop
xbias IREF vbp vbpc vbn vbnc vref itail vswh vswh VDD VSS bias_mirror
xpump GATE vctl sw0 swb0 sw1 swb1 sw2 swb2 vbp vbpc vbn vbnc VDD VSS pump_core
xloop GATE VBIAS vctl vref RST itail VDD VSS mean_loop

* transmit device
xtx GATE TXD VDD VSS tx_stage

* wire estimates
cw_gate GATE VSS 30f
cw_vctl vctl VSS 10f
cw_clk clk_buf VSS 15f
cw_clkb clkb_buf VSS 15f
cw_sw0 sw0 VSS 5f
cw_swb0 swb0 VSS 5f
cw_sw1 sw1 VSS 5f
cw_swb1 swb1 VSS 5f
cw_sw2 sw2 VSS 5f
cw_swb2 swb2 VSS 5f
cw_vbn vbn VSS 20f
cw_vbnc vbnc VSS 20f
cw_vbp vbp VSS 20f
cw_vbpc vbpc VSS 20f
cw_vswh vswh VSS 30f
.ends
