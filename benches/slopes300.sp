nampulse slope set at 300 MS/s
.include benches/fixture.sp
.include $ROOT/build/stimulus/slopes300.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
tran 50p 0.337u 0 50p
wrdata slopes300.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
.endc
.end
