* the blocks of nampulse_top, with VCTL broken for the loop gain and RST from the deck
.include benches/static_blocks.sp
xpump gate vctl_pump sw0 swb0 sw1 swb1 sw2 swb2 vbp vbpc vbn vbnc VDD 0 pump_core
xloop gate vbias vctl_loop vref loop_rst itail VDD 0 mean_loop
cw_vctl vctl_loop 0 10f

* code 3 nets +1 unit, so a bench source draws that unit and the trim sits at its centre
isurplus gate 0 20u
igate_test gate 0 dc 0 ac 0

* trim input load on the returned side
* The injected side is driven through 1 F, so its trim gate adds nothing to the return. A second
* pump_core on the returned side puts back the trim input's capacitance at the same VCTL, corner
* and extraction. Its gate is held at the bias level and its sinks are steered to VDD.
xload gate_load vctl_loop 0 VDD 0 VDD 0 VDD vbp vbpc vbn vbnc VDD 0 pump_core
vgate_load gate_load 0 0.9

* loop break: closed at DC through 1 TH, AC injected through 1 F
lbreak vctl_loop vctl_pump 1e12
cinj vctl_pump inj 1
vinj inj 0 dc 0 ac 1
