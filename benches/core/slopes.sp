nampulse slope set on the drawn pump core: each code between its negations
.include benches/fixture.sp
.include circuits/bias_mirror.sp
.include circuits/mean_loop.sp
.include circuits/clock_buffer.sp
.include circuits/retime_latch.sp
.include circuits/switch_driver.sp
.include circuits/tx_stage.sp
.include $ROOT/build/stimulus/slopes.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
tran 50p 0.505u 0 50p
wrdata slopes.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
.endc
.end
