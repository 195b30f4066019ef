nampulse reset loop: loop gain with RST high, broken at VCTL, every pair fully steered by static code 3
.include benches/loop_fixture.sp

vdd VDD 0 {vdd}
vloop_rst loop_rst 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 0.1 1g
let loop_re = real(-v(vctl_loop)/v(vctl_pump))
let loop_im = imag(-v(vctl_loop)/v(vctl_pump))
wrdata reset_loop.txt loop_re loop_im
.endc
.end
