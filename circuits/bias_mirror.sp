* pump bias: wide-swing cascode mirror, VREF replica, OTA tail and switch-high supply
.subckt bias_mirror IREF VBP VBPC VBN VBNC VREF ITAIL VSWH VSENSE VDD VSS

* nmos master
xnc0 IREF VBNC nx0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as the unit cascode
xn0 nx0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the unit sink

* The master's gate net leaves as VBN through a short poly strap. It carries gate current only.
xrv IREF VBN VSS sky130_fd_pr__res_high_po w=1.41 l=1.41 $ short strap, gate current only

* nmos cascode bias, 2 i0
xp3 px3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=4 ad=23.2 as=46.4 pd=161.16 ps=322.32 $ two unit sources, so VBNC and its decoupling settle within RST
xpc3 VBNC VBPC px3 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ two unit source cascodes
xnd VBNC VBNC nr VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit cascode density at 2 i0
xrn nr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=12.5 $ 0.23 V across the unit sink at ff, clear of its Vdsat when hot

* start-up
* While the loop is dead, IREF and so VBN float high and VBP sits near VDD, so the bias is sensed on VBP.
xdetect_up detect VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 i0/5 once the master conducts, so the kick ends within 20 periods of the ramp at ff
xdetect_down detect VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ i0/80, loses to the pull-up
xdetect_cap detect VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds detect low while VDD ramps
xkick_up kick detect VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, off with detect at VDD
xkick_down kick detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, holds kick at VSS in operation
xinject VDD kick VBNC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, lifts VBNC no higher than VDD less a threshold
xpull VBPC kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the PMOS cascode gates down

* pmos master
xn1 nx1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the unit sink
xnc1 VBP VBNC nx1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as the unit cascode
xpc1 VBP VBPC px1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as the unit cascode
xp1 px1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ as the unit source

* pmos cascode bias, 2 i0
xn2 nx2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ two unit sinks, so VBPC and its 6.8 pF settle within RST
xnc2 VBPC VBNC nx2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ two unit cascodes
xpd VBPC VBPC pr VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit cascode density at 2 i0, so the source keeps its 0.17 V
xrp VDD pr VSS sky130_fd_pr__res_high_po w=0.69 l=7.5 $ 0.18 to 0.15 V across the unit source, above 4 kT/q at ff and 85 C

* trim replica
xp4 px4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source
xpc4 VREF VBPC px4 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as the unit source cascode
xnref VREF VREF nrs VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the trim input
xrr nrs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27 $ as the trim degeneration

* OTA tail, i0/10
xp5 px5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tenth of the unit source
xpc5 ITAIL VBPC px5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tenth of the unit source cascode

* switch-high reference
* One switch finger at i0, as a diode, above a resistor that sets the D nodes near 0.38 V. The
* reference follows the switches' threshold over corners, and the resistor is the same kind as the
* one that sets the sinks' drains under their cascodes. With the regulator's own offset the on
* D nodes sit 6 to 23 mV above the resistor drop with the drivers still and 2 to 16 mV below it
* at their 30 uA (operating points of the VSWH loop bench).
xp6 swref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source without cascode, 0.4 V of headroom at ss
xswrep swref swref swrs VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one switch finger at the switches' density
xrsw swrs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=36 $ about 19 kohm, D node near 0.38 V
xcswref swref VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the regulator's kickback off the reference

* switch-high regulator
* The pass device mirrors the reference side's diode, so a high VSWH lowers the pass current. The
* cross-coupled halves double the pair's gain without a high-impedance node, so the output keeps
* the one low pole. The drivers draw 10 to 30 uA, and VSWH moves 0.85 to 1 mV per uA of it.
xmet etail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit sink, i0
xme1 pg swref etail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L = 40 for weak inversion and gm near 0.2 mS
xme2 pd2 VSENSE etail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched pair, senses VSWH at the drivers
xmd1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, a standard diode left the pair in triode at ss
xmd2 pd2 pd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmd1, balances the pair
xmx1 pg pd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode, gain about 2
xmx2 pd2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmx1
xmpass VSWH pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six diodes, 22 uA with the drivers still and 52 uA at their 30 uA
xmbleed VSWH VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ i0, keeps the pass on with the drivers still
xcsw0 VSS VSWH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor, 3.4 pF, four keep the ripple near 25 mV peak to peak in a burst at ff
xcsw1 VSS VSWH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xcsw0
xcsw2 VSS VSWH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xcsw0
xcsw3 VSS VSWH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xcsw0

.ends
