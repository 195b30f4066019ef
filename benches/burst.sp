nampulse burst: three tones, 400 periods of settle and 300 measured
.include benches/fixture.sp
.include $ROOT/build/stimulus/burst.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
tran 50p 3.505u 0 50p
wrdata burst.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
.endc
.end
