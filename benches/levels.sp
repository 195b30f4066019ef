nampulse slope levels: transient +-7 slopes at 0.6, 0.9 and 1.2 V of gate
.include benches/fixture.sp
.include $ROOT/build/stimulus/levels.sp

vdd VDD 0 {vdd}
vtx VTX 0 {vtx}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(xdut.vbpc) v(xdut.vctl)
tran 50p 1.175u 0 50p
wrdata levels.txt v(gate) v(xdut.vbpc) v(xdut.vctl)
.endc
.end
