nampulse mean loop: loop gain broken at VCTL, every pair fully steered by static code 3
.include benches/loop_fixture.sp

vdd VDD 0 {vdd}
vloop_rst loop_rst 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 0.1 100meg
let loop_re = real(-v(vctl_loop)/v(vctl_pump))
let loop_im = imag(-v(vctl_loop)/v(vctl_pump))
wrdata loop.txt loop_re loop_im
alter vinj ac = 0
alter igate_test ac = 1
ac lin 1 10k 10k
* the test source pulls current out of the gate, so the impedance is -v(gate)
let gate_mohm = -1e-6/real(1/v(gate))
wrdata gate.txt gate_mohm
.endc
.end
