nampulse supply cut: 300 ns at 0 V with 10 ns edges, the sequencer held in reset until the supplies are back, RST and idle codes from the sequencer
.include benches/fixture_sequencer.sp
.include $ROOT/build/stimulus/startup_cut.sp

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh) v(clk) v(reset) v(rst) v(code0) v(code1) v(code2)
tran 500p 3u 0 500p
wrdata startup_cut.txt v(gate) v(vbias) i(vdd) i(vtx) v(vdd) v(vtx) v(xdut.vswh)
wrdata sequencer.txt v(clk) v(reset) v(rst) v(code0) v(code1) v(code2)
.endc
.end
