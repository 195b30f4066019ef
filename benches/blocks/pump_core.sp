pump core and bias mirror block testbench

* supplies, reference and loop stand-ins
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
iref 0 irefs 20u
rref irefs 0 1meg
vmi irefs IREF 0
vtail ITAIL 0 0.9
ectl VCTL ctlx VREF 0 1
vdel ctlx 0 0

xbias IREF VBP VBPC VBN VBNC VREF ITAIL VSWH VSWH VDDB 0 bias_mirror
xpump GATE VCTL SW0 SWB0 SW1 SWB1 SW2 SWB2 VBP VBPC VBN VBNC VDD 0 pump_core

* gate load and hold
* The hold opens at 0.5 ns, so the transient integrates freely from 0.9 V.
ctx GATE 0 80f
shold GATE ghold hc 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
vhc hc 0 pwl(0 1 0.5n 1 0.6n 0)
vgate ghold 0 dc 0.9 ac 1

* switch drive, code sequence 3 4 3 4 7 0 0 7 7 0 3 4 with edges at 6 ns + 5 ns steps
* The vo sources shift the levels to other codes for the DC runs.
vsw0 sw0s 0 pwl(0n {vdd} 6.05n {vdd} 6.15n 0 11n 0 11.1n {vdd} 16.05n {vdd} 16.15n 0 21n 0 21.1n {vdd} 26.05n {vdd} 26.15n 0 36n 0 36.1n {vdd} 46.05n {vdd} 46.15n 0 51n 0 51.1n {vdd} 56.05n {vdd} 56.15n 0)
vswb0 swb0s 0 pwl(0n 0 6n 0 6.1n {vdd} 11.05n {vdd} 11.15n 0 16n 0 16.1n {vdd} 21.05n {vdd} 21.15n 0 26n 0 26.1n {vdd} 36.05n {vdd} 36.15n 0 46n 0 46.1n {vdd} 51.05n {vdd} 51.15n 0 56n 0 56.1n {vdd})
vsw1 sw1s 0 pwl(0n {vdd} 6.05n {vdd} 6.15n 0 11n 0 11.1n {vdd} 16.05n {vdd} 16.15n 0 21n 0 21.1n {vdd} 26.05n {vdd} 26.15n 0 36n 0 36.1n {vdd} 46.05n {vdd} 46.15n 0 51n 0 51.1n {vdd} 56.05n {vdd} 56.15n 0)
vswb1 swb1s 0 pwl(0n 0 6n 0 6.1n {vdd} 11.05n {vdd} 11.15n 0 16n 0 16.1n {vdd} 21.05n {vdd} 21.15n 0 26n 0 26.1n {vdd} 36.05n {vdd} 36.15n 0 46n 0 46.1n {vdd} 51.05n {vdd} 51.15n 0 56n 0 56.1n {vdd})
vsw2 sw2s 0 pwl(0n 0 6n 0 6.1n {vdd} 11.05n {vdd} 11.15n 0 16n 0 16.1n {vdd} 26.05n {vdd} 26.15n 0 36n 0 36.1n {vdd} 46.05n {vdd} 46.15n 0 56n 0 56.1n {vdd})
vswb2 swb2s 0 pwl(0n {vdd} 6.05n {vdd} 6.15n 0 11n 0 11.1n {vdd} 16.05n {vdd} 16.15n 0 26n 0 26.1n {vdd} 36.05n {vdd} 36.15n 0 46n 0 46.1n {vdd} 56.05n {vdd} 56.15n 0)
vo0 sw0o sw0s 0
vob0 swb0o swb0s 0
vo1 sw1o sw1s 0
vob1 swb1o swb1s 0
vo2 sw2o sw2s 0
vob2 swb2o swb2s 0
rsw0 sw0o SW0 50
rswb0 swb0o SWB0 50
rsw1 sw1o SW1 50
rswb1 swb1o SWB1 50
rsw2 sw2o SW2 50
rswb2 swb2o SWB2 50

.control
set num_threads=1
save v(GATE) v(VREF) v(VDD) i(vgate) i(vmi) i(vddb) i(vtail)

* bias point, code 3
op
let i0 = i(vmi)
let ibias = i(vmi) - i(vddb)
let itail = i(vtail)
let vref = v(VREF)
set i0v = "$&i0"
set vrefv = "$&vref"
let vdv = v(VDD)
set vddv = "$&vdv"
let x = 1e6*i0
echo "i0_ua = $&x"
let x = ibias/i0
echo "bias_branch_units = $&x"
let x = 1e6*ibias
echo "bias_branch_ua = $&x"
let x = 1e6*itail
echo "itail_ua = $&x"
echo "vref = $&vref"

* codes at GATE 0.55 to 1.25 V, VCTL at VREF
set droopw = 0
set routw = 1e12
foreach c 0 1 2 3 4 5 6 7
  let b0 = $c - 2*floor($c/2)
  let b1 = floor($c/2) - 2*floor($c/4)
  let b2 = floor($c/4)
  let o0 = $vddv*(b0 - 1)
  let o1 = $vddv*(b1 - 1)
  let o2 = $vddv*b2
  let ob0 = -o0
  let ob1 = -o1
  let ob2 = -o2
  alter vo0 dc = $&o0
  alter vob0 dc = $&ob0
  alter vo1 dc = $&o1
  alter vob1 dc = $&ob1
  alter vo2 dc = $&o2
  alter vob2 dc = $&ob2
  dc vgate 0.55 1.25 0.05
  let ig = i(vgate)/$i0v
  let i09 = ig[7]
  let droop = vecmax(abs(ig - i09))
  let rout = 1/vecmax(abs(deriv(i(vgate))))
  let err = i09 - (7 - 2*$c)
  echo "net_units_code$c = $&i09"
  echo "error_units_code$c = $&err"
  echo "droop_units_code$c = $&droop"
  let x = rout/1e6
  echo "rout_mohm_code$c = $&x"
  if droop > $droopw
    set droopw = "$&droop"
  end
  if rout < $routw
    set routw = "$&rout"
  end
  if $c = 3
    set i3 = "$&i09"
  end
  if $c = 4
    set i4 = "$&i09"
  end
end
echo "droop_worst_units = $droopw"
let x = $routw/1e6
echo "rout_min_mohm = $&x"
let x = ($i3 + $i4)/2
echo "imbalance_units = $&x"

* trim sweep, code 3
alter vo0 dc = 0
alter vob0 dc = 0
alter vo1 dc = 0
alter vob1 dc = 0
alter vo2 dc = 0
alter vob2 dc = 0
dc vdel -0.9 0.7 0.02
let trim = (i(vgate)[0] - i(vgate))/$i0v
let gt = -deriv(i(vgate))
let x = trim[45]
echo "trim_at_vref_units = $&x"
let x = 1e6*gt[45]
echo "gt_us = $&x"
meas dc dlo find v-sweep when trim=0.1
meas dc dhi find v-sweep when trim=1.9
meas dc dm find v-sweep when trim=0.6
meas dc dp find v-sweep when trim=1.4
meas dc gm6 find gt at=dm
meas dc gp6 find gt at=dp
let vlo = dlo + $vrefv
echo "vctl_trim_0p1 = $&vlo"
let vhi = dhi + $vrefv
echo "vctl_trim_1p9 = $&vhi"
let x = gm6/gt[45]
echo "gt_ratio_minus0p4 = $&x"
let x = gp6/gt[45]
echo "gt_ratio_plus0p4 = $&x"
let x = trim[0]
echo "trim_at_sweep_start_units = $&x"

* tail compliance
let vt = $vddv - 0.4
dc vtail 0.3 $&vt 0.01
let it = 1e6*i(vtail)
let x = vecmin(it)
echo "itail_min_ua = $&x"
let x = vecmax(it)
echo "itail_max_ua = $&x"

alter vo0 dc = 0
alter vob0 dc = 0
alter vo1 dc = 0
alter vob1 dc = 0
alter vo2 dc = 0
alter vob2 dc = 0

* free gate through a +7/-7 reversal
tran 10p 61n 0 10p
linearize v(GATE)
let s = vector(12)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let j = $k - 1
  let s[j] = v(GATE)[500*$k + 90]
end
let st = vector(11)
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let j = $k - 1
  let st[j] = s[$k] - s[j]
end
let unit = (st[5] - st[7])/14
let x = 1e3*unit
echo "unit_step_mv = $&x"
let x = 1e12*$i0v*5n/unit
echo "gate_node_pf = $&x"
let su = st/unit
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let j = $k - 1
  let x = su[j]
  echo "step_units_period$k = $&x"
end
let rise = su[4] - su[5]
let fall = su[6] - su[7]
echo "reversal_rise_units = $&rise"
echo "reversal_fall_units = $&fall"
let x = 1e15*rise*$i0v*5n
echo "reversal_rise_fc = $&x"
let x = 1e15*fall*$i0v*5n
echo "reversal_fall_fc = $&x"
.endc
.end
