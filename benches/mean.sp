nampulse mean hold: random codes, each followed by its negation
.include benches/fixture.sp
.include $ROOT/build/stimulus/mean.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

* 500 ps steps moved this mean-offset figure by under 0.01 mV against 200 ps, for about 10% less CPU

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
tran 500p 2.005u 0 500p
wrdata mean.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
.endc
.end
