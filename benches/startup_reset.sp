nampulse start-up: supplies ramped from 0 V in 100 ns, RST from a PWL source for the datasheet's minimum, idle pairs from the first clock edge
.include benches/fixture.sp
.include $ROOT/build/stimulus/startup_reset.sp

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
tran 500p 2.71u 0 500p
wrdata startup_reset.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
.endc
.end
