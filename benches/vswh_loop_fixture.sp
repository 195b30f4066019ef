* the blocks of nampulse_top, with bias_mirror's VSENSE pin broken from VSWH
xbias iref vbp vbpc vbn vbnc vref itail vswh vsense VDD 0 bias_mirror
xdriver0 q0 qb0 sw0 swb0 vswh 0 switch_driver scale=1
xdriver1 q1 qb1 sw1 swb1 vswh 0 switch_driver scale=2
xdriver2 q2 qb2 sw2 swb2 vswh 0 switch_driver scale=4
xpump gate vctl sw0 swb0 sw1 swb1 sw2 swb2 vbp vbpc vbn vbnc VDD 0 pump_core
xloop gate vbias vctl vref rst itail VDD 0 mean_loop
xtx gate txd VDD 0 tx_stage

* wire estimates, as in nampulse_top
cw_gate gate 0 30f
cw_vctl vctl 0 10f
cw_sw0 sw0 0 5f
cw_swb0 swb0 0 5f
cw_sw1 sw1 0 5f
cw_swb1 swb1 0 5f
cw_sw2 sw2 0 5f
cw_swb2 swb2 0 5f
cw_vswh vswh 0 30f

* static code 3 at the drivers, RST low
vq0 q0 0 {vdd}
vqb0 qb0 0 0
vq1 q1 0 {vdd}
vqb1 qb1 0 0
vq2 q2 0 0
vqb2 qb2 0 {vdd}
vrst rst 0 0

* code 3 nets +1 unit, so a bench source draws that unit and the trim sits at its centre
isurplus gate 0 20u

.include benches/bench_parts.sp
vtx VTX 0 {vtx}

* drivers' switching draw
* A static code draws no current from VSWH, so this sink stands for the drivers' average draw
* while switching. The deck runs it at zero, drivers idle, and at 30 uA, the top of their draw.
idrivers vswh 0 dc 0

* loop break: closed at DC through 1 TH, AC injected through 1 F
* The sense pin is one MOS gate, about 0.1 pF against the 13.6 pF on VSWH, so the return side
* is left without it.
lbreak vswh vsense 1e12
cinj vsense inj 1
vinj inj 0 dc 0 ac 1
