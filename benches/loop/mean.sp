nampulse mean hold on the drawn loop: random codes, each followed by its negation
.include benches/fixture.sp
.include circuits/pump_core.sp
.include circuits/bias_mirror.sp
.include circuits/clock_buffer.sp
.include circuits/retime_latch.sp
.include circuits/switch_driver.sp
.include circuits/tx_stage.sp
.include $ROOT/build/stimulus/mean.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
tran 500p 2.005u 0 500p
wrdata mean.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
.endc
.end
