* mean regulation loop for the gate node
.subckt mean_loop GATE VBIAS VCTL VREF RST ITAIL VDD VSS

* reset inverter
xrstn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ light load, 6 switch gates
xrstp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2x the nmos

* low-pass from GATE
* Above its pole the low-pass loads GATE with its resistor alone, to a node that holds the mean,
* so its current follows the gate level and bends the slopes. The resistor is large for that
* reason, and its own end capacitance with the pair sets the pole.
xrlp GATE FILT VSS sky130_fd_pr__res_high_po w=0.35 l=550   $ 550 kohm, pole near 5 MHz, 0.6 uA at 0.3 V off the mean

* tail bias
xmdio ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ diode for 2 uA, small gate area so the node starts fast
xmtail TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ 1/20 of the diode, 0.1 uA

* main OTA, GATE side on the mirror diode so that a high GATE raises VCTL
* The pair is lvt because the filtered gate swings down to about 0.5 V during a burst. A standard
* pair starves its tail there at ss and cold, the OTA stops driving VCTL, and the loop locks low.
xm1 MIR FILT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16    $ matched pair, weak inversion, gm 1.6 uS at 0.05 uA
xm2 VCTL VBIAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ matched pair, weak inversion, gm 1.6 uS at 0.05 uA
xm3 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16     $ mirror, long for a low gm and offset, pole near 3.5 MHz as drawn
xm4 VCTL MIR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16    $ mirror, long for a low gm and offset, pole near 3.5 MHz as drawn

* slew assist: a degenerated pair whose branch currents pass only their excess over
* 1.15 uA, so it is silent within 80 to 100 mV of balance and adds about 0.4 uA at 0.3 V.
* Its mirrors are standard Vt: lvt ones leak tens of nA at 85 C from the parked diodes.
* It sees the gate through its own slower low-pass, so burst peaks stay inside its dead band.
xrla GATE FILTA VSS sky130_fd_pr__res_high_po w=0.35 l=1100   $ 1.1 Mohm, pole near 1.5 MHz with its end capacitance and the pair
xmta SA ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ half the diode, 1 uA
xmtb SB ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ half the diode, 1 uA
xma1 DA FILTA SA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt for the same input range as the main pair
xma2 DB VBIAS SB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt for the same input range as the main pair
xrs SA SB VSS sky130_fd_pr__res_high_po w=0.35 l=300      $ about 0.3 Mohm, near 2.5 uS beyond the dead band
xmpr PREF ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 1 uA for the threshold sources
xmpd PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ threshold reference diode
xmsa DA PREF VDD VDD sky130_fd_pr__pfet_01v8 w=18.4 l=1 ad=5.34 as=5.34 pd=37.38 ps=37.38   $ 1.15 uA threshold, 0.15 uA above the branch at balance
xmsb DB PREF VDD VDD sky130_fd_pr__pfet_01v8 w=18.4 l=1 ad=5.34 as=5.34 pd=37.38 ps=37.38   $ 1.15 uA threshold, 0.15 uA above the branch at balance
xmda DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ takes the excess of branch A
xmdb DB DB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ takes the excess of branch B
xmoa VCTL DA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ raises VCTL on a high gate
xmob NB DB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ copies the excess of branch B
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pull-side mirror diode
xmno VCTL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ lowers VCTL on a low gate

* zero
xrz VCTL ZN VSS sky130_fd_pr__res_high_po w=0.35 l=79      $ 80 kohm, crossover 0.64 to 1.34 MHz from ss and hot to ff and cold
xcz ZN VSS sky130_fd_pr__cap_mim_m3_1 w=62 l=62              $ 7.7 pF, zero near 260 kHz, a quarter to a third of the crossover

* reset: hold GATE at VBIAS through a resistor
* Rh and Cg set the reset loop's second pole, about 10 MHz with 7.4 kohm in all.
* Standard-Vt switches at mid-rail reach 30 to 40 kohm at ss and cold through the body
* effect, which moves that pole below the reset loop's crossover and makes it ring.
xrh GATE HOLD VSS sky130_fd_pr__res_high_po w=0.35 l=7        $ 6.6 kohm
xshn HOLD RST VBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt, about 10 kohm at ss and cold
xshp HOLD RSTB VBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt, about 1.3 kohm at ss and cold

* reset: bypass Rz so that Cz follows VCTL
* Standard-Vt switches here add about 0.1 Mohm at ss and cold and limit the current that the
* reset amplifier can put into Cz. The few kohm of the lvt pair stay in series with Cz and give
* the reset loop a zero near its crossover.
xszn VCTL RST ZN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt, standard Vt reaches 0.1 Mohm at ss and cold
xszp VCTL RSTB ZN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, about 5 kohm at ss and cold

* reset amplifier on VCTL, tail boosted while RST is high
* The output drives VCTL, not Cz, through its own switch. Driving Cz directly left the reset loop
* without a zero, and after the bias woke late at ss it rang through most of RST. The switch
* opens before the tail switch on a falling RST, so the tail's collapse draws no charge. After
* reset ROUT is parked on VBIAS (at ss and cold the park stays off and ROUT floats near 1.2 V),
* so the lvt output switch sees a negative gate drive from both sides and leaks nothing.
xmrt RTAILM ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16   $ about 35x the diode
xmrs RTAIL RST RTAILM VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ tail switch
xm5 RMIR RIN RTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ matched pair, gm near 0.5 mS sets the reset loop's unity gain
xm6 ROUT VBIAS RTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ matched pair, gm near 0.5 mS sets the reset loop's unity gain
xm7 RMIR RMIR VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16    $ wide for a low Vsg, RMIR nearer ROUT at ss; standard Vt, lvt leaks at 85 C
xm8 ROUT RMIR VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16    $ as xm7
xmoff RMIR RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ holds xm8 off after reset
xson ROUT RST VCTL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ output switch, small, its charge on VCTL leaks to Cz through Rz
xsop ROUT RSTB VCTL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ output switch, lvt, about 5 kohm at ss and cold
xspk ROUT RSTB VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ parks ROUT after reset

* reset amplifier input, connected to GATE only while RST is high
* Wired straight to GATE, xm5 followed the gate as a source follower into its floating tail
* (RTAIL moved 280 mV) and loaded GATE with a capacitance that changed with the level.
xrinn RIN RST GATE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt, a few kohm against the pair's 0.1 pF
xrinp RIN RSTB GATE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, passes the upper gate range at ss
xrinpk RIN RSTB VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ parks the input on VBIAS after reset

.ends
