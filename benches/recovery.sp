nampulse reset recovery: RST pulsed from the point a static +7 code leaves with RST low
.include benches/fixture.sp
.include $ROOT/build/stimulus/recovery.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

* The step limit is that of the mean bench, whose figure averages the gate in the same way.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
tran 500p 2.01u 0 500p
wrdata recovery.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx)
.endc
.end
