mean_loop start-up and reset recovery
.param nrel=60
.param tramp=100n
.param trel={tramp+nrel*5n}
.param imb=0
.param vref=0.9
.param f0=0
.param pulse=0
.param rail=0

xdut GATE VBIAS VCTL VREF RST ITAIL VDD 0 mean_loop

* supplies and references, ramped from 0 V unless f0=1
vdd VDD 0 PWL(0 {vdd*f0} {tramp} {vdd})
vbs VBS 0 PWL(0 {0.9*f0} {tramp} 0.9)
rbs VBS VBIAS 1k
vref VREF 0 PWL(0 {vref*f0} {tramp} {vref})
itail VDD ITAIL PWL(0 {2u*f0} {tramp} 2u)

* RST high from the start, or a pulse after the operating point when pulse=1
vrst RSTS 0 PWL(0 {vdd*f0*(1-pulse)} {tramp} {vdd*(1-pulse)} {tramp+0.1n} {vdd} {trel} {vdd} {trel+0.1n} 0)
rrst RSTS RST 50

* with pulse=1, VCTL (and through Rz, Cz) sits at the rail voltage until the pulse starts
vrail RAILV 0 {rail*vdd}
vrsw RSW 0 PWL(0 {pulse} {tramp} {pulse} {tramp+0.1n} 0)
srail VCTL RAILV RSW 0 swrail
.model swrail SW(vt=0.5 vh=0 ron=100 roff=1e12)

* pump stand-in, scaled by the supply during the ramp
vph PH 0 PULSE(-1 1 0 100p 100p 4.9n 10n)
cg GATE 0 2p
bidle 0 GATE I=20u*v(PH)*min(v(VDD)/{vdd},1)
bsrc 0 GATE I=(20u+{imb})*min(v(VDD)/{vdd},1)
btrim GATE 0 I=min(max(20u+50u*(v(VCTL)-v(VREF)),0),40u)*min(v(VDD)/{vdd},1)
ctrim VCTL 0 85f

* output compliance of the pump
dhi GATE VDD dclamp
dlo 0 GATE dclamp
.model dclamp D(is=1e-15)

.control
set num_threads=1
set nrel = 60
alterparam nrel=$nrel
save v(GATE) v(VCTL)
let worst_off = 0
let worst_min = 10
let worst_max = -10
let n = 0
* cases: vref imb f0 pulse rail
* 0-8 cold start, 9-10 operating-point start, 11-14 reset pulse with VCTL at a rail
compose cvref values 0.9 0.9 0.9 0.75 0.75 0.75 1.05 1.05 1.05 0.9 0.9 0.9 0.9 0.9 0.9
* imbalance code: 0 none, 1 +8 uA, 2 -8 uA
compose cimb values 0 1 2 0 1 2 0 1 2 1 2 1 2 1 2
compose cf0 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1
compose cpulse values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
compose crail values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
let ncase = length(cvref)
while n < ncase
  let pvref = cvref[n]
  let pimb = 8e-6*(cimb[n] = 1) - 8e-6*(cimb[n] = 2)
  let pf0 = cf0[n]
  let ppulse = cpulse[n]
  let prail = crail[n]
  alterparam vref=$&pvref
  alterparam imb=$&pimb
  alterparam f0=$&pf0
  alterparam pulse=$&ppulse
  alterparam rail=$&prail
  if pf0 > 0.5
    alterparam tramp=10n
  else
    alterparam tramp=100n
  end
  reset
  tran 0.1n 2u 0 0.5n
  let trelv = 10e-9 + 90e-9*(1-pf0) + $nrel*5e-9
  meas tran gavg AVG v(GATE) from=1.75u to=2u
  meas tran gmin MIN v(GATE) from=$&trelv to=2u
  meas tran gmax MAX v(GATE) from=$&trelv to=2u
  meas tran vrel FIND v(VCTL) AT=$&trelv
  let off = (gavg-0.9)*1000
  echo "case $&n: vref $&pvref imb $&pimb start $&pf0 pulse $&ppulse rail $&prail"
  echo "start_offset_mv_$&n = $&off"
  echo "start_gate_min_$&n = $&gmin"
  echo "start_gate_max_$&n = $&gmax"
  echo "start_vctl_release_$&n = $&vrel"
  if abs(off) > abs(worst_off)
    let worst_off = off
  end
  if gmin < worst_min
    let worst_min = gmin
  end
  if gmax > worst_max
    let worst_max = gmax
  end
  let n = n + 1
end
echo "start_offset_worst_mv = $&worst_off"
echo "start_gate_min_worst = $&worst_min"
echo "start_gate_max_worst = $&worst_max"
.endc
.end
