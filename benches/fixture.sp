* nampulse in its transmit bench
.include circuits/nampulse_top.sp

xdut VDD VTX 0 iref vbias rst clk code0 code1 code2 gate txd nampulse_top

.include benches/bench_parts.sp

* clock, code and reset through 50 ohm
rclk clk_drv clk 50
rcode0 code0_drv code0 50
rcode1 code1_drv code1 50
rcode2 code2_drv code2 50
rrst rst_drv rst 50
