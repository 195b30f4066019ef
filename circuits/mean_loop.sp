* mean regulation loop for the gate node
.subckt mean_loop GATE VBIAS VCTL VREF RST ITAIL VDD VSS

* reset inverter
xrstn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ light load, 6 switch gates
xrstp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2x the nmos
crstb RSTB VSS 2f   $ wire estimate

* low-pass from GATE
xrlp GATE FILT VSS sky130_fd_pr__res_high_po w=0.35 l=110   $ 110 kohm, pole near 11 MHz with clp and the pair
xclp FILT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7            $ about 110 fF, the input pair adds the rest
cfilt FILT VSS 3f   $ wire estimate

* tail bias
xmdio ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ diode for 2 uA, small gate area so the node starts fast
xmtail TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ 1/20 of the diode, 0.1 uA
ctail TAIL VSS 2f   $ wire estimate

* main OTA, GATE side on the mirror diode so that a high GATE raises VCTL
* The pair is lvt because the filtered gate swings down to about 0.5 V during a burst. A standard
* pair starves its tail there at ss and cold, the OTA stops driving VCTL, and the loop locks low.
xm1 MIR FILT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matched pair, weak inversion, gm 1.6 uS at 0.05 uA
xm2 VCTL VBIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched pair, weak inversion, gm 1.6 uS at 0.05 uA
xm3 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ mirror, long for a low gm and offset, pole near 4.5 MHz
xm4 VCTL MIR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ mirror, long for a low gm and offset, pole near 4.5 MHz
cmir MIR VSS 2f     $ wire estimate
cvctl VCTL VSS 5f   $ wire estimate

* zero
xrz VCTL ZN VSS sky130_fd_pr__res_high_po w=0.35 l=127      $ 128 kohm, crossover near 1.1 MHz
xcz ZN VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56              $ 6.3 pF, zero near fc/5 so the tail settles within the burst settle
czn ZN VSS 5f       $ wire estimate

* reset: hold GATE at VBIAS through a resistor
* Rh and Cg set the reset loop's second pole, about 10 MHz with 7.4 kohm in all.
xrh GATE HOLD VSS sky130_fd_pr__res_high_po w=0.35 l=7        $ 6.6 kohm
xshn HOLD RST VBIAS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ under 1 kohm with xshp at mid-rail, tt
xshp HOLD RSTB VBIAS VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ under 1 kohm with xshn at mid-rail, tt
chold HOLD VSS 2f   $ wire estimate

* reset: bypass Rz so that Cz follows VCTL
xszn VCTL RST ZN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ a few kohm, pole with VCTL far above the reset loop
xszp VCTL RSTB ZN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ a few kohm, pole with VCTL far above the reset loop

* reset amplifier on Cz, tail boosted while RST is high
* The output reaches Cz through its own switch, which opens before the tail switch on a
* falling RST, so the tail's collapse draws no charge from Cz.
xmrt RTAILM ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ about 35x the diode
xmrs RTAIL RST RTAILM VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ tail switch
xm5 RMIR GATE RTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ matched pair, gm near 0.5 mS sets the reset loop's unity gain
xm6 ROUT VBIAS RTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ matched pair, gm near 0.5 mS sets the reset loop's unity gain
xm7 RMIR RMIR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ standard Vt, an lvt output leaks tens of nA at 85 C
xm8 ROUT RMIR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ standard Vt, an lvt output leaks tens of nA at 85 C
xmoff RMIR RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ holds xm8 off after reset
xson ROUT RST ZN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ output switch, small so that its charge on Cz is negligible
xsop ROUT RSTB ZN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ output switch, small so that its charge on Cz is negligible
crmir RMIR VSS 2f   $ wire estimate
crout ROUT VSS 2f   $ wire estimate

.ends
