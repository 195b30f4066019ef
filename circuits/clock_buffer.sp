* clock input buffer and fan-out to the retime latches
.subckt clock_buffer CLKIN CLK CLKB VDD VSS

* input stage
xinn inv CLKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ drives both branches, keeps CLKIN under 10 fF
xinp inv CLKIN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ 2x the nmos for a centred threshold
cinv inv VSS 3f   $ wire estimate

* complement branch
xbrn mid inv VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ as the input stage
xbrp mid inv VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ as the input stage
cmid mid VSS 2f   $ wire estimate

* The true branch goes through a pass gate that is always on. It stands in for the extra
* inverter of the complement branch, so CLK and CLKB switch within a few ps of each other.
xpgn late VDD inv VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ delay matched to the complement inverter
xpgp late VSS inv VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ delay matched to the complement inverter
clate late VSS 2f   $ wire estimate

* clock drivers
xckn CLK late VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ 10-90 edge under 100 ps at ss into three latches
xckp CLK late VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ 2x the nmos for equal edges
xcbn CLKB mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as the CLK driver
xcbp CLKB mid VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ as the CLK driver
cclk CLK VSS 15f    $ wire estimate, route to three latches
cclkb CLKB VSS 15f  $ wire estimate, route to three latches

.ends
