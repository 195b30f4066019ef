* pump_core and mean_loop apart, each gate and VCTL on a source of its own
.include benches/static_blocks.sp
xpump gate vctl_pump sw0 swb0 sw1 swb1 sw2 swb2 vbp vbpc vbn vbnc VDD 0 pump_core
xloop gate_loop vbias vctl_loop vref rst itail VDD 0 mean_loop
cw_vctl vctl_loop 0 10f

vgate gate 0 dc 0.9 ac 0
vgate_loop gate_loop 0 dc 0.9 ac 0
vctl_pump vctl_pump 0 dc 0.9
vctl_loop vctl_loop 0 dc 0.9 ac 0
