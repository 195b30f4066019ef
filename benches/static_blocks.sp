* the blocks of nampulse_top around pump_core and mean_loop, every pair fully steered by static code 3
xbias iref vbp vbpc vbn vbnc vref itail vswh vswh VDD 0 bias_mirror
xdriver0 q0 qb0 sw0 swb0 vswh 0 switch_driver scale=1
xdriver1 q1 qb1 sw1 swb1 vswh 0 switch_driver scale=2
xdriver2 q2 qb2 sw2 swb2 vswh 0 switch_driver scale=4
xtx gate txd VDD 0 tx_stage
cw_gate gate 0 30f

* static code 3 at the drivers
vq0 q0 0 {vdd}
vqb0 qb0 0 0
vq1 q1 0 {vdd}
vqb1 qb1 0 0
vq2 q2 0 0
vqb2 qb2 0 {vdd}
vrst rst 0 0

bref_src 0 iref I = 20e-6 * min(1, max(0, (v(vdd) - v(iref)) / 0.1))
rref_src iref 0 10meg
vbias vbias 0 0.9
vtx VTX 0 {vtx}
rpull VTX txd 500
c0_piezo txd 0 10p
