tx_stage gate capacitance and drive
xtx gate txd VDD 0 tx_stage
vdd VDD 0 {vdd}
vtx VTX 0 {vtx}
rpull VTX txd 500
vg gate 0 dc 0.9 ac 1
.control
set num_threads=1
let cmin = 1
let cmax = 0
foreach vgate 0.55 0.7 0.8 0.9 1.0 1.1 1.25
  alter vg dc = $vgate
  ac lin 1 1meg 1meg
  let cgate = real(-imag(i(vg))/(2*pi*1e6))
  if cgate < cmin
    let cmin = cgate
  end
  if cgate > cmax
    let cmax = cgate
  end
end
let cmin_ff = cmin*1e15
let cmax_ff = cmax*1e15
echo "gate_cap_min_ff = $&cmin_ff"
echo "gate_cap_max_ff = $&cmax_ff"
alter vg dc = 1.25
op
let idrain = -i(vtx)*1e3
echo "drain_ma_at_1v25 = $&idrain"
.endc
.end
