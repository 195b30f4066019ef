* the blocks of nampulse_top, with VCTL broken for the loop gain
xbias iref vbp vbpc vbn vbnc vref itail VDD 0 bias_mirror
xdriver0 q0 qb0 sw0 swb0 VDD 0 switch_driver scale=1
xdriver1 q1 qb1 sw1 swb1 VDD 0 switch_driver scale=2
xdriver2 q2 qb2 sw2 swb2 VDD 0 switch_driver scale=4
xpump gate vctl_pump sw0 swb0 sw1 swb1 sw2 swb2 vbp vbpc vbn vbnc VDD 0 pump_core
xloop gate vbias vctl_loop vref rst itail VDD 0 mean_loop
xtx gate txd VDD 0 tx_stage
cw_gate gate 0 30f
cw_vctl vctl_loop 0 10f

* static code 3 at the drivers, so every pair is fully steered
vq0 q0 0 {vdd}
vqb0 qb0 0 0
vq1 q1 0 {vdd}
vqb1 qb1 0 0
vq2 q2 0 0
vqb2 qb2 0 {vdd}
vrst rst 0 0

* code 3 nets +1 unit, so a bench source draws that unit and the trim sits at its centre
isurplus gate 0 20u
igate_test gate 0 dc 0 ac 0

* loop break: closed at DC through 1 TH, AC injected through 1 F
lbreak vctl_loop vctl_pump 1e12
cinj vctl_pump inj 1
vinj inj 0 dc 0 ac 1

bref_src 0 iref I = 20e-6 * min(1, max(0, (v(vdd) - v(iref)) / 0.1))
rref_src iref 0 10meg
vbias vbias 0 0.9
vtx VTX 0 {vtx}
rpull VTX txd 500
c0_piezo txd 0 10p
