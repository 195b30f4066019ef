* Riemann pump core: cascode source, switched binary sinks, trim and gate capacitor
.subckt pump_core GATE VCTL SW0 SWB0 SW1 SWB1 SW2 SWB2 VBP VBPC VBN VBNC VDD VSS

* source cells, 8 i0
xps0 ps0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ weak inversion, saturated within 0.13 V, so the cascode keeps 0.2 V at ss and 1.25 V of gate
xpc0 GATE VBPC ps0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 20 um halves the drain junction on GATE, still weak inversion with Vdsat near 0.1 V
xps1 ps1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source, as xps0
xpc1 GATE VBPC ps1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit source cascode, as xpc0
xps2 ps2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source, as xps0
xpc2 GATE VBPC ps2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit source cascode, as xpc0
xps3 ps3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source, as xps0
xpc3 GATE VBPC ps3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit source cascode, as xpc0
xps4 ps4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source, as xps0
xpc4 GATE VBPC ps4 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit source cascode, as xpc0
xps5 ps5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source, as xps0
xpc5 GATE VBPC ps5 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit source cascode, as xpc0
xps6 ps6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source, as xps0
xpc6 GATE VBPC ps6 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit source cascode, as xpc0
xps7 ps7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ unit source, as xps0
xpc7 GATE VBPC ps7 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit source cascode, as xpc0

* sink cells, 2 + 4 + 8 i0
xns0 ns0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit, 40 um2 for 1% sigma
xnc0 D0 VBNC ns0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ short for less channel charge near the bottom of the gate range, two fingers keep the D node small
xns1 ns1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc1 D0 VBNC ns1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns2 ns2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc2 D1 VBNC ns2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns3 ns3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc3 D1 VBNC ns3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns4 ns4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc4 D1 VBNC ns4 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns5 ns5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc5 D1 VBNC ns5 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns6 ns6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc6 D2 VBNC ns6 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns7 ns7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc7 D2 VBNC ns7 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns8 ns8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc8 D2 VBNC ns8 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns9 ns9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc9 D2 VBNC ns9 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns10 ns10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc10 D2 VBNC ns10 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns11 ns11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc11 D2 VBNC ns11 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns12 ns12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc12 D2 VBNC ns12 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0
xns13 ns13 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched unit sink, as xns0
xnc13 D2 VBNC ns13 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit cascode, as xnc0

* steering pairs
* Both gates swing between VSS and VSWH, so the conducting switch stays saturated and its source
* sits at VSWH less one Vgs on either side. The D node then no longer follows GATE, and a bit that
* turns on finds it where the off side left it. Every pair is built from one finger of 1.5/0.3 at i0,
* as the VSWH replica in bias_mirror is, and the D node takes the inner diffusions.
xson0 GATE SW0 D0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58 $ lvt so VSWH stays near 1.2 V, L = 0.3 for D within 25 mV over the gate range
xsoff0 VDD SWB0 D0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58 $ as its on switch, so D moves about 15 mV with the side
xson1 GATE SW1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=4 ad=1.305 as=0.87 pd=10.74 ps=7.16 $ four unit fingers
xsoff1 VDD SWB1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=4 ad=1.305 as=0.87 pd=10.74 ps=7.16 $ four unit fingers
xson2 GATE SW2 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=8 ad=2.175 as=1.74 pd=17.9 ps=14.32 $ eight unit fingers
xsoff2 VDD SWB2 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=8 ad=2.175 as=1.74 pd=17.9 ps=14.32 $ eight unit fingers

* trim input, about 50 uS
xti td VCTL ts VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vgs keeps VCTL inside the rails at ss
xrt ts VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27 $ degeneration, about 12 kohm for Gt near 50 uS

* trim mirrors
* The input device's Vgs at i0 moves 0.17 V from ss to ff (VREF). An offset of 0.2 i0 taken off
* a 1.2 gain mirror cuts the trim off at the bottom of VCTL at ff and still reaches two units at ss.
xtp1 td td VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vsg leaves the input headroom at 2 i0
xtp2 tm td VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gain 1.2, so 1.2 units less the offset leave one unit at VREF
xtoff tm VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 i0 offset, so the trim reaches zero at VCTL = 0.35 V at ff
xtn1 tm tm VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vdsat 0.12 V at 2 i0, short for the mirror pole
xtn2 tx2 tm VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ plain diode mirror, a cascoded diode here stalls DC convergence
xtnc2 GATE VBNC tx2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trim cascode, Vdsat near 0.12 V at 2 i0

* cascode bias decoupling
* The D nodes swing by a few hundred mV onto VBNC through the cascode overlap capacitance. With
* 20/1 cascodes a code that moved them all one way kicked VBNC by about 30 mV, which the bias
* mirror restores only over several periods and which shifts every cell's charge in the next
* step. About 3 pF here held that kick near 8 mV.
xdc0 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=9 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor, channel inverted at the VBNC level
xdc1 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=9 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xdc0

* source cascode bias decoupling
* The eight cascodes' gate-drain overlap couples GATE into VBPC. Without these VBPC moved 22 mV
* peak to peak with the gate and the source current followed it.
xdcp0 VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MOS capacitor, 3.4 pF, channel inverted at the VBPC level
xdcp1 VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xdcp0

* gate capacitor
xcg GATE VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 $ 2.0 pF node with the cascode drains, transmit gate and wiring

.ends
