* master-slave flip-flop, captures D on the rising edge of CLK
.subckt retime_latch D CLK CLKB Q QB VDD VSS

* input inverter
xdn data_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 2.5 ns of setup to spare
xdp data_n D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x the nmos

* master, transparent while CLK is low
xmtn data_n CLKB master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, 2.5 ns of setup to spare
xmtp data_n CLK master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum
xm1n master_b master VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ writes the slave true node, as strong as master_fb
xm1p master_b master VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 2x the nmos
xm2n master_fb master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ also writes the slave complement node
xm2p master_fb master_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 2x the nmos
xmfn master_fb CLK master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ feedback, closes while CLK is high
xmfp master_fb CLKB master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ feedback, minimum
cmaster master VSS 1f   $ wire estimate

* The slave is written on both of its nodes at once, from master_b and master_fb, and each
* node has its own clocked keeper, so Q and QB see the same path and switch together.
xstn master_b CLK slave VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ 2x the master gate, sets CLK to Q
xstp master_b CLKB slave VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1      $ 1.5x the nmos, a rising slave node lags otherwise
xsbn master_fb CLK slave_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the true gate
xsbp master_fb CLKB slave_b VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ as the true gate
cslave slave VSS 1f     $ wire estimate
cslaveb slave_b VSS 1f  $ wire estimate

* slave keepers, clocked inverters enabled while CLK is low
xkpa keep_p slave_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, off while the slave is written
xkpb slave CLK keep_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum
xkna slave CLKB keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum
xknb keep_n slave_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xkbpa keepb_p slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ mirror of the slave keeper
xkbpb slave_b CLK keepb_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the slave keeper
xkbna slave_b CLKB keepb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the slave keeper
xkbnb keepb_n slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ mirror of the slave keeper

* outputs
* The switch drivers grow with their bit, so the output stage is twice the first one's, to keep
* the bits' CLK to Q in step under the unequal loads.
xqn Q slave_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ drives the switch driver input and its route
xqp Q slave_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2x the nmos
xqbn QB slave VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ as the Q inverter
xqbp QB slave VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as the Q inverter
cq Q VSS 3f    $ wire estimate
cqb QB VSS 3f  $ wire estimate

.ends
