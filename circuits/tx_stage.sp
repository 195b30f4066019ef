* transmit stage, cascoded common source on the 5 V rail
.subckt tx_stage GATE TXD VDD VSS
xmain mid GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 $ 40 um keeps the gate under 80 fF and its C(V) step under 20 fF
xcasc TXD VDD mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 $ takes the swing up to VTX, gate at VDD keeps mid under about 1.2 V
cmid mid VSS 5f $ wire estimate
.ends
