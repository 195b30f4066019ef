nampulse edge fidelity: runs of two +7 and two -7 periods
.include benches/fixture.sp
.include $ROOT/build/stimulus/edges.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
tran 50p 0.935u 0 50p
wrdata edges.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
.endc
.end
