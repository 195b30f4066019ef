timing bench: clock buffer, retime latches and switch drivers
.param per=5n

* supplies
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vrail RAIL 0 {vdd}
vgate0 GATE0 0 0.9
vgate1 GATE1 0 0.9
vgate2 GATE2 0 0.9

* clock, rising at per/2 of every period, through 50 ohm
vclk clk_source 0 pulse(0 {vdd} {per/2-50p} 100p 100p {per/2-100p} {per})
rclk clk_source CLKIN 50

* Codes change on the falling clock edge: ten periods of idle (3, 4), then ten of +7/-7 (0, 7).
vcode0 code_source0 0 pwl(0 {vdd} {1*per-50p} {vdd} {1*per+50p} 0 {2*per-50p} 0 {2*per+50p} {vdd}
+ {3*per-50p} {vdd} {3*per+50p} 0 {4*per-50p} 0 {4*per+50p} {vdd} {5*per-50p} {vdd} {5*per+50p} 0
+ {6*per-50p} 0 {6*per+50p} {vdd} {7*per-50p} {vdd} {7*per+50p} 0 {8*per-50p} 0 {8*per+50p} {vdd}
+ {9*per-50p} {vdd} {9*per+50p} 0 {11*per-50p} 0 {11*per+50p} {vdd} {12*per-50p} {vdd} {12*per+50p}
+ 0 {13*per-50p} 0 {13*per+50p} {vdd} {14*per-50p} {vdd} {14*per+50p} 0 {15*per-50p} 0 {15*per+50p}
+ {vdd} {16*per-50p} {vdd} {16*per+50p} 0 {17*per-50p} 0 {17*per+50p} {vdd} {18*per-50p} {vdd}
+ {18*per+50p} 0 {19*per-50p} 0 {19*per+50p} {vdd})
vcode1 code_source1 0 pwl(0 {vdd} {1*per-50p} {vdd} {1*per+50p} 0 {2*per-50p} 0 {2*per+50p} {vdd}
+ {3*per-50p} {vdd} {3*per+50p} 0 {4*per-50p} 0 {4*per+50p} {vdd} {5*per-50p} {vdd} {5*per+50p} 0
+ {6*per-50p} 0 {6*per+50p} {vdd} {7*per-50p} {vdd} {7*per+50p} 0 {8*per-50p} 0 {8*per+50p} {vdd}
+ {9*per-50p} {vdd} {9*per+50p} 0 {11*per-50p} 0 {11*per+50p} {vdd} {12*per-50p} {vdd} {12*per+50p}
+ 0 {13*per-50p} 0 {13*per+50p} {vdd} {14*per-50p} {vdd} {14*per+50p} 0 {15*per-50p} 0 {15*per+50p}
+ {vdd} {16*per-50p} {vdd} {16*per+50p} 0 {17*per-50p} 0 {17*per+50p} {vdd} {18*per-50p} {vdd}
+ {18*per+50p} 0 {19*per-50p} 0 {19*per+50p} {vdd})
vcode2 code_source2 0 pwl(0 0 {1*per-50p} 0 {1*per+50p} {vdd} {2*per-50p} {vdd} {2*per+50p} 0
+ {3*per-50p} 0 {3*per+50p} {vdd} {4*per-50p} {vdd} {4*per+50p} 0 {5*per-50p} 0 {5*per+50p} {vdd}
+ {6*per-50p} {vdd} {6*per+50p} 0 {7*per-50p} 0 {7*per+50p} {vdd} {8*per-50p} {vdd} {8*per+50p} 0
+ {9*per-50p} 0 {9*per+50p} {vdd} {10*per-50p} {vdd} {10*per+50p} 0 {11*per-50p} 0 {11*per+50p}
+ {vdd} {12*per-50p} {vdd} {12*per+50p} 0 {13*per-50p} 0 {13*per+50p} {vdd} {14*per-50p} {vdd}
+ {14*per+50p} 0 {15*per-50p} 0 {15*per+50p} {vdd} {16*per-50p} {vdd} {16*per+50p} 0 {17*per-50p} 0
+ {17*per+50p} {vdd} {18*per-50p} {vdd} {18*per+50p} 0 {19*per-50p} 0 {19*per+50p} {vdd})
rcode0 code_source0 code0 50
rcode1 code_source1 code1 50
rcode2 code_source2 code2 50

* blocks, with the switch-high supply from the bias block
bref_src 0 iref I = 20e-6 * min(1, max(0, (v(vddb) - v(iref)) / 0.1))
rref_src iref 0 10meg
vitail itail 0 0.9
* The bias block runs from its own supply, and the drivers' share of VSWH is metered.
xbias iref vbp vbpc vbn vbnc vref itail vswh vswh VDDB 0 bias_mirror
cw_vswh vswh 0 30f
vswh_meter vswh vswh_drv 0
xclock CLKIN clk clkb VDD 0 clock_buffer
xlatch0 code0 clk clkb q0 qb0 VDD 0 retime_latch
xlatch1 code1 clk clkb q1 qb1 VDD 0 retime_latch
xlatch2 code2 clk clkb q2 qb2 VDD 0 retime_latch
xdriver0 q0 qb0 sw0 swb0 vswh_drv 0 switch_driver scale=1
xdriver1 q1 qb1 sw1 swb1 vswh_drv 0 switch_driver scale=2
xdriver2 q2 qb2 sw2 swb2 vswh_drv 0 switch_driver scale=4

* Switch pairs as in the pump core. The on side drains to its own copy of the gate node, so
* each bit's charge can be read, the other to the rail. A bench current stands in for the
* cascode sink of 2, 4 and 8 i0.
xon0 GATE0 sw0 tail0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58
xoff0 RAIL swb0 tail0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58
xon1 GATE1 sw1 tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=4 ad=1.305 as=0.87 pd=10.74 ps=7.16
xoff1 RAIL swb1 tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=4 ad=1.305 as=0.87 pd=10.74 ps=7.16
xon2 GATE2 sw2 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=8 ad=2.175 as=1.74 pd=17.9 ps=14.32
xoff2 RAIL swb2 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=8 ad=2.175 as=1.74 pd=17.9 ps=14.32
itail0 tail0 0 40u
itail1 tail1 0 80u
itail2 tail2 0 160u
ctail0 tail0 0 10f
ctail1 tail1 0 20f
ctail2 tail2 0 40f
csw0 sw0 0 5f
cswb0 swb0 0 5f
csw1 sw1 0 5f
cswb1 swb1 0 5f
csw2 sw2 0 5f
cswb2 swb2 0 5f

* The slaves are bistable at the operating point, so start them from a known state.
.ic v(xlatch0.slave)=0 v(xlatch1.slave)=0 v(xlatch2.slave)=0

.control
set num_threads=1
save v(VDD) v(CLKIN) v(clk) v(clkb) i(vdd) i(vgate0) i(vgate1) i(vgate2) v(vswh) i(vswh_meter)
save v(q0) v(qb0) v(sw0) v(swb0) v(tail0)
save v(q1) v(qb1) v(sw1) v(swb1) v(tail1)
save v(q2) v(qb2) v(sw2) v(swb2) v(tail2)
tran 10p 105n 0 10p

* code of each period, as the sources above
compose codes values 3 4 3 4 3 4 3 4 3 4 0 7 0 7 0 7 0 7 0 7
let per = 5e-9
let vsup = v(vdd)[0]
let half = vsup/2
let lowlevel = 0.1*vsup
let highlevel = 0.9*vsup
* switch gates swing to VSWH, so their levels are taken from it
let vswing = 0
let tend = 20*per
meas tran vswing avg v(vswh) from=$&per to=$&tend
let swhalf = vswing/2
let swlow = 0.1*vswing
let swhigh = 0.9*vswing
let missing = 0

* clock edges at the latch pins
let tstart = 8.5*per - 0.3e-9
let clk_rise = -1
let clk_fall = -1
let clkb_rise = -1
let clkb_fall = -1
meas tran clk_rise trig v(clk) val=$&lowlevel rise=1 td=$&tstart targ v(clk) val=$&highlevel rise=1 td=$&tstart
meas tran clk_fall trig v(clk) val=$&highlevel fall=1 td=$&tstart targ v(clk) val=$&lowlevel fall=1 td=$&tstart
meas tran clkb_fall trig v(clkb) val=$&highlevel fall=1 td=$&tstart targ v(clkb) val=$&lowlevel fall=1 td=$&tstart
meas tran clkb_rise trig v(clkb) val=$&lowlevel rise=1 td=$&tstart targ v(clkb) val=$&highlevel rise=1 td=$&tstart
let missing = missing + (clk_rise le 0) + (clk_fall le 0) + (clkb_rise le 0) + (clkb_fall le 0)
let clock_edge = clk_rise
let clock_edge = (clock_edge + clk_fall + abs(clock_edge - clk_fall))/2
let clock_edge = (clock_edge + clkb_rise + abs(clock_edge - clkb_rise))/2
let clock_edge = (clock_edge + clkb_fall + abs(clock_edge - clkb_fall))/2
let tclk_pin = -1
let tclkb_pin = -1
meas tran tclk_pin when v(clk)=$&half rise=1 td=$&tstart
meas tran tclkb_pin when v(clkb)=$&half fall=1 td=$&tstart
let missing = missing + (tclk_pin le 0) + (tclkb_pin le 0)
let clock_skew = abs(tclk_pin - tclkb_pin)

* latch, driver and switch-gate timing on idle (edges 8, 9) and +7/-7 (edges 18, 19)
let latch_rise = 0
let latch_fall = 0
let driver_rise = 0
let driver_fall = 0
let latency = 0
let latency_last = 0
let skew_cross = 0
let skew_rise = 0
let skew_fall = 0
let cross_low = vsup
let cross_high = 0
let edge_slow = 0
let edge_fast = 1
foreach edge 8 9 18 19
  let tstart = ($edge + 0.5)*per - 0.3e-9
  let tclkin = -1
  let tclk = -1
  meas tran tclkin when v(clkin)=$&half rise=1 td=$&tstart
  meas tran tclk when v(clk)=$&half rise=1 td=$&tstart
  let missing = missing + (tclkin le 0) + (tclk le 0)
  let cross_first = 1
  let cross_last = 0
  let rise_first = 1
  let rise_last = 0
  let fall_first = 1
  let fall_last = 0
  foreach bit 0 1 2
    let code = codes[$edge]
    let value = floor(code/2^$bit) - 2*floor(code/2^($bit+1))
    let tq = -1
    let tqb = -1
    let tsw = -1
    let tswb = -1
    let tx = -1
    let vx = -1
    meas tran tq when v(q$bit)=$&half cross=1 td=$&tstart
    meas tran tqb when v(qb$bit)=$&half cross=1 td=$&tstart
    meas tran tsw when v(sw$bit)=$&swhalf cross=1 td=$&tstart
    meas tran tswb when v(swb$bit)=$&swhalf cross=1 td=$&tstart
    meas tran tx when v(sw$bit)=v(swb$bit) cross=1 td=$&tstart
    meas tran vx find v(sw$bit) when v(sw$bit)=v(swb$bit) cross=1 td=$&tstart
    let missing = missing + (tq le 0) + (tqb le 0) + (tsw le 0) + (tswb le 0) + (tx le 0) + (vx le 0)
    if value eq 1
      set up = sw$bit
      set down = swb$bit
    else
      set up = swb$bit
      set down = sw$bit
    end
    let trise = -1
    let tfall = -1
    meas tran trise trig v($up) val=$&swlow rise=1 td=$&tstart targ v($up) val=$&swhigh rise=1 td=$&tstart
    meas tran tfall trig v($down) val=$&swhigh fall=1 td=$&tstart targ v($down) val=$&swlow fall=1 td=$&tstart
    let missing = missing + (trise le 0) + (tfall le 0)

    let out_rise = value*(tq - tclk) + (1 - value)*(tqb - tclk)
    let out_fall = value*(tqb - tclk) + (1 - value)*(tq - tclk)
    let latch_rise = (latch_rise + out_rise + abs(latch_rise - out_rise))/2
    let latch_fall = (latch_fall + out_fall + abs(latch_fall - out_fall))/2
    let stage_rise = value*(tsw - tq) + (1 - value)*(tswb - tqb)
    let stage_fall = value*(tswb - tqb) + (1 - value)*(tsw - tq)
    let driver_rise = (driver_rise + stage_rise + abs(driver_rise - stage_rise))/2
    let driver_fall = (driver_fall + stage_fall + abs(driver_fall - stage_fall))/2
    let delay = tx - tclkin
    let latency = (latency + delay + abs(latency - delay))/2
    let tlast = (tsw + tswb + abs(tsw - tswb))/2
    let delay = tlast - tclkin
    let latency_last = (latency_last + delay + abs(latency_last - delay))/2

    let tup = value*tsw + (1 - value)*tswb
    let tdown = value*tswb + (1 - value)*tsw
    let cross_first = (cross_first + tx - abs(cross_first - tx))/2
    let cross_last = (cross_last + tx + abs(cross_last - tx))/2
    let rise_first = (rise_first + tup - abs(rise_first - tup))/2
    let rise_last = (rise_last + tup + abs(rise_last - tup))/2
    let fall_first = (fall_first + tdown - abs(fall_first - tdown))/2
    let fall_last = (fall_last + tdown + abs(fall_last - tdown))/2
    let cross_low = (cross_low + vx - abs(cross_low - vx))/2
    let cross_high = (cross_high + vx + abs(cross_high - vx))/2
    let slow = (trise + tfall + abs(trise - tfall))/2
    let fast = (trise + tfall - abs(trise - tfall))/2
    let edge_slow = (edge_slow + slow + abs(edge_slow - slow))/2
    let edge_fast = (edge_fast + fast - abs(edge_fast - fast))/2
    echo "edge $edge bit $bit value $&value clk_q $&out_rise $&out_fall drv $&stage_rise $&stage_fall tx $&tx vx $&vx tr $&trise tf $&tfall"
  end
  let spread = cross_last - cross_first
  let skew_cross = (skew_cross + spread + abs(skew_cross - spread))/2
  let spread = rise_last - rise_first
  let skew_rise = (skew_rise + spread + abs(skew_rise - spread))/2
  let spread = fall_last - fall_first
  let skew_fall = (skew_fall + spread + abs(skew_fall - spread))/2
end

* supply current over six idle periods
let tfrom = per
let tto = 7*per
let ivdd = 0
let iswh = 0
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
meas tran iswh avg i(vswh_meter) from=$&tfrom to=$&tto
let ivdd = ivdd - iswh
let missing = missing + (ivdd eq 0)

* lowest sink node, a starved pair would pull it down
let tto = 20*per
let tail_min0 = -1
let tail_min1 = -1
let tail_min2 = -1
meas tran tail_min0 min v(tail0) from=$&tfrom to=$&tto
meas tran tail_min1 min v(tail1) from=$&tfrom to=$&tto
meas tran tail_min2 min v(tail2) from=$&tfrom to=$&tto
let tail_min = (tail_min0 + tail_min1 - abs(tail_min0 - tail_min1))/2
let tail_min = (tail_min + tail_min2 - abs(tail_min - tail_min2))/2

* Charge drawn from the gate node over two idle periods. The bit is on for exactly one
* period of the two, so anything beyond 2^(k+1) i0 per is lost or injected at the edges.
let tfrom = 3*per
let tto = 5*per
let charge0 = 0
let charge1 = 0
let charge2 = 0
meas tran charge0 integ i(vgate0) from=$&tfrom to=$&tto
meas tran charge1 integ i(vgate1) from=$&tfrom to=$&tto
meas tran charge2 integ i(vgate2) from=$&tfrom to=$&tto
let unit = 20e-6*per
let error0 = (-charge0 - 2*unit)/unit
let error1 = (-charge1 - 4*unit)/unit
let error2 = (-charge2 - 8*unit)/unit
let missing = missing + (charge0 eq 0) + (charge1 eq 0) + (charge2 eq 0)
let missing = missing + (tail_min0 lt 0) + (tail_min1 lt 0) + (tail_min2 lt 0)
let tail_min = (tail_min0 + tail_min1 - abs(tail_min0 - tail_min1))/2
let tail_min = (tail_min + tail_min2 - abs(tail_min - tail_min2))/2

* capture check, each bit just before the next rising edge
let errors = 0
let k = 0
while k lt 20
  let tsample = (k + 1.5)*per - 0.1e-9
  let code = codes[k]
  foreach bit 0 1 2
    let value = floor(code/2^$bit) - 2*floor(code/2^($bit+1))
    let vsw = -100
    let vswb = -100
    meas tran vsw find v(sw$bit) at=$&tsample
    meas tran vswb find v(swb$bit) at=$&tsample
    let missing = missing + (vsw lt -50) + (vswb lt -50)
    let wrong = value*((vsw lt swhigh) + (vswb gt swlow)) + (1 - value)*((vsw gt swlow) + (vswb lt swhigh))
    let errors = errors + (wrong gt 0)
  end
  let k = k + 1
end

* figures at 200 MHz
echo "timing.missing_events = $&missing"
if missing eq 0
  let figure = clock_edge*1e12
  echo "timing.clock_edge_ps = $&figure"
  let figure = clock_skew*1e12
  echo "timing.clock_skew_ps = $&figure"
  let figure = latch_rise*1e9
  echo "timing.clk_to_q_rise_ns = $&figure"
  let figure = latch_fall*1e9
  echo "timing.clk_to_q_fall_ns = $&figure"
  let figure = driver_rise*1e9
  echo "timing.driver_rise_ns = $&figure"
  let figure = driver_fall*1e9
  echo "timing.driver_fall_ns = $&figure"
  let figure = latency*1e9
  echo "timing.latency_cross_ns = $&figure"
  let figure = latency_last*1e9
  echo "timing.latency_settled_ns = $&figure"
  let figure = skew_cross*1e12
  echo "timing.skew_cross_ps = $&figure"
  let figure = skew_rise*1e12
  echo "timing.skew_rise_ps = $&figure"
  let figure = skew_fall*1e12
  echo "timing.skew_fall_ps = $&figure"
  echo "timing.cross_low_v = $&cross_low"
  echo "timing.cross_high_v = $&cross_high"
  let figure = cross_low/vswing
  echo "timing.cross_low_fraction = $&figure"
  echo "timing.vswh_v = $&vswing"
  let figure = edge_fast*1e12
  echo "timing.switch_edge_min_ps = $&figure"
  let figure = edge_slow*1e12
  echo "timing.switch_edge_max_ps = $&figure"
  let figure = -ivdd*1e6
  echo "timing.idle_current_ua = $&figure"
  let figure = -ivdd*vsup*1e6
  echo "timing.idle_power_uw = $&figure"
  echo "timing.tail_min_v = $&tail_min"
  echo "timing.charge_error_bit0_unit = $&error0"
  echo "timing.charge_error_bit1_unit = $&error1"
  echo "timing.charge_error_bit2_unit = $&error2"
  echo "timing.capture_errors = $&errors"
end

* same codes at 300 MHz
alterparam per=3.333n
reset
tran 10p 70n 0 10p
compose codes values 3 4 3 4 3 4 3 4 3 4 0 7 0 7 0 7 0 7 0 7
let per = 3.333e-9
let vsup = v(vdd)[0]
let half = vsup/2
let lowlevel = 0.1*vsup
let highlevel = 0.9*vsup
* switch gates swing to VSWH, so their levels are taken from it
let vswing = 0
let tend = 20*per
meas tran vswing avg v(vswh) from=$&per to=$&tend
let swhalf = vswing/2
let swlow = 0.1*vswing
let swhigh = 0.9*vswing
let missing = 0
let errors = 0
let k = 0
while k lt 20
  let tsample = (k + 1.5)*per - 0.1e-9
  let code = codes[k]
  foreach bit 0 1 2
    let value = floor(code/2^$bit) - 2*floor(code/2^($bit+1))
    let vsw = -100
    let vswb = -100
    meas tran vsw find v(sw$bit) at=$&tsample
    meas tran vswb find v(swb$bit) at=$&tsample
    let missing = missing + (vsw lt -50) + (vswb lt -50)
    let wrong = value*((vsw lt swhigh) + (vswb gt swlow)) + (1 - value)*((vsw gt swlow) + (vswb lt swhigh))
    let errors = errors + (wrong gt 0)
  end
  let k = k + 1
end
let tstart = 9.5*per - 0.3e-9
let tclkin = -1
let tx = -1
meas tran tclkin when v(clkin)=$&half rise=1 td=$&tstart
meas tran tx when v(sw0)=v(swb0) cross=1 td=$&tstart
let missing = missing + (tclkin le 0) + (tx le 0)
echo "timing300.missing_events = $&missing"
if missing eq 0
  echo "timing300.capture_errors = $&errors"
  let figure = (tx - tclkin)*1e9
  echo "timing300.latency_cross_ns = $&figure"
end
.endc
.end
