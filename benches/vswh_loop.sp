nampulse switch-high regulator: loop gain broken at bias_mirror's VSENSE pin, static code 3, drivers idle and at 30 uA
.include benches/vswh_loop_fixture.sp

vdd VDD 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drivers idle
op
ac dec 20 0.1 1g
let loop_re = real(-v(vswh)/v(vsense))
let loop_im = imag(-v(vswh)/v(vsense))
wrdata vswh_loop.txt loop_re loop_im

* drivers at their heaviest average draw
alter idrivers dc = 30u
op
ac dec 20 0.1 1g
let loop_re = real(-v(vswh)/v(vsense))
let loop_im = imag(-v(vswh)/v(vsense))
wrdata vswh_loop_loaded.txt loop_re loop_im
.endc
.end
