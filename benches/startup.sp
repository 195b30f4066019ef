nampulse start-up: supplies ramped from 0 V in 10 ns, RST and idle codes from the sequencer, whose reset is released as the supplies settle
.include benches/fixture_sequencer.sp
.include $ROOT/build/stimulus/startup.sp

.options klu

* The step limit is that of the mean bench, whose figure averages the gate in the same way.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh) v(clk) v(reset) v(rst) v(code0) v(code1) v(code2)
tran 500p 2.67u 0 500p
wrdata startup.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
wrdata sequencer.txt v(clk) v(reset) v(rst) v(code0) v(code1) v(code2)
.endc
.end
