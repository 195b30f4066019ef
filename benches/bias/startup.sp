nampulse start-up on the drawn bias: supplies ramped from 0 V in 10 ns, RST and idle codes as the sequencer gives them, from PWL sources
.include benches/fixture.sp
.include circuits/pump_core.sp
.include circuits/mean_loop.sp
.include circuits/clock_buffer.sp
.include circuits/retime_latch.sp
.include circuits/switch_driver.sp
.include circuits/tx_stage.sp
.include $ROOT/build/stimulus/startup_pwl.sp

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
tran 500p 2.67u 0 500p
wrdata startup.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
.endc
.end
