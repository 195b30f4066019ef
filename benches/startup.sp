nampulse start-up: supplies ramped from 0 V with RST high, then idle codes
.include benches/fixture.sp
.include $ROOT/build/stimulus/startup.sp

vdd VDD 0 PWL(0 0 100n {vdd})
vtx VTX 0 PWL(0 0 100n {vtx})

.options klu

* 200 ps steps moved this mean-offset figure by under 0.1 mV against 100 ps, for about 15% less CPU

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
tran 200p 2.11u 0 200p
wrdata startup.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
.endc
.end
