# pump_core layout from the sky130 device generators, written to build/layout/pump_core.gds

# sink array, switches, decoupling and gate capacitor
set sink_w 20          ;# unit sink, 40 um2 for 1% sigma
set sink_l 2
set casc_w 10          ;# sink cascode, two fingers with a shared drain keep the D node small
set casc_nf 2
set casc_l 0.5         ;# short for less channel charge near the bottom of the gate range
set switch_w 1.5       ;# lvt unit finger, one for each i0 of the bit
set switch_l 0.3
set switch_nf {2 4 8}  ;# bit 0, 1, 2 pairs scaled with their current
set decap_w 20         ;# VBNC decoupling, about 1.5 pF each
set decap_l 9
set mim_side 28.6      ;# about 1.86 pF of the 2.0 pF gate node

# source row and trim branch, as in circuits/pump_core.sp
set source_w 80        ;# unit source in two fingers, weak inversion, saturated within 0.13 V
set source_nf 2
set source_l 0.5
set source_casc_w 20   ;# source cascode, half the drain junction on GATE, Vdsat near 0.1 V
set source_casc_nf 2
set source_casc_l 0.5
set vbpc_cap_w 20      ;# VBPC decoupling against the cascodes' overlap to GATE
set vbpc_cap_l 20
set trim_in_w 40       ;# lvt trim input, about 50 uS with its degeneration
set trim_in_l 0.5
set trim_res_w 0.69    ;# res_high_po degeneration, about 12 kohm
set trim_res_l 27
set trim_p1_w 40       ;# lvt PMOS mirror, low Vsg for input headroom at 2 i0
set trim_p2_w 48       ;# mirror output, gain 1.2
set trim_p_l 1
set trim_off_w 4       ;# 0.2 i0 offset, so the trim reaches zero at ff
set trim_off_l 2
set trim_n_w 20        ;# NMOS mirror and trim cascode, Vdsat near 0.12 V at 2 i0
set trim_n_l 1

# unit cells by drain net, rows from the bottom, with a ring of dummies
set sink_plan {
    {x  x  x  x  x  x  x  x  x}
    {x  D2 D1 D2 D0 D2 D1 D2 x}
    {x  D1 D2 D2 D0 D2 D2 D1 x}
    {x  x  x  x  x  x  x  x  x}
}

source layout/draw.tcl
begin_block pump_core

# sink array
set pitch 4.0
set col0 5.0
set cols [llength [lindex $sink_plan 0]]
set rows [llength $sink_plan]
set casc_wf [expr {$casc_w / $casc_nf}]
set row_pitch [expr {$sink_w + $casc_wf + 3.55}]
set array_right [expr {$col0 + ($cols - 1) * $pitch + 1.6}]
set vss_x 1.5
set vbn_x [expr {$col0 + 2.0}]
set vbnc_x [expr {$col0 + ($cols - 2) * $pitch + 2.0}]
# D tracks and lines are spread and cut short, because every fF between them couples one bit's
# switching into the next
set d_track {D0 -1.65 D1 0.15 D2 2.0}
set d_line [dict create D0 [expr {$array_right + 1.4}] D1 [expr {$array_right + 3.4}] D2 [expr {$array_right + 5.4}]]
set d_ys {}

set sink_sx [stripe $sink_l 1 1]
set casc_sx [stripe $casc_l $casc_nf $casc_nf]
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    # the two upper strips reach on to the switch pairs
    set right [expr {$row >= 2 ? $array_right + 12.0 : $array_right}]
    tap p 1.0 $y $right [expr {$y + 0.6}]
    via13 $vss_x [expr {$row * $row_pitch + 0.3}]
}
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $row_pitch}]
    set my [expr {$base + 1.4 + $sink_w / 2.0}]
    set cy [expr {$base + 2.7 + $sink_w + $casc_wf / 2.0}]
    set active [expr {[lsearch -not [lindex $sink_plan $row] x] >= 0}]
    rect m2 1.0 [expr {$my - 0.2}] $array_right [expr {$my + 0.2}]
    via23 $vss_x $my
    for {set col 0} {$col < $cols} {incr col} {
        set net [lindex $sink_plan $row $col]
        set cx [expr {$col0 + $col * $pitch}]
        # the outer dummy rows keep only the device that faces the array
        if {$net ne "x" || $row > 0} {
            device sink_${row}_$col sky130_fd_pr__nfet_01v8 $cx $my w $sink_w l $sink_l nf 1 guard 0
        }
        if {$net ne "x" || $row < $rows - 1} {
            device casc_${row}_$col sky130_fd_pr__nfet_01v8 $cx $cy w $casc_wf l $casc_l nf $casc_nf guard 0
        }
        if {$net eq "x"} {
            # dummy: every terminal on one sheet of metal1
            set half [expr {max($sink_sx, $casc_sx) + 0.115}]
            rect m1 [expr {$cx - $half}] [expr {$my - $sink_w / 2.0 - 0.39}] [expr {$cx + $half}] [expr {$cy + $casc_wf / 2.0 + 0.39}]
            via12 $cx $my
            continue
        }
        via12 [expr {$cx - $sink_sx}] $my
        set top [expr {$my + $sink_w / 2.0 - 0.3}]
        set bottom [expr {$cy - $casc_wf / 2.0 + 0.3}]
        via12 [expr {$cx + $sink_sx}] $top
        via12 [expr {$cx - $casc_sx}] $bottom
        via12 [expr {$cx + $casc_sx}] $bottom
        rect m2 [expr {$cx - $casc_sx - 0.13}] [expr {$bottom - 0.16}] [expr {$cx + $casc_sx + 0.13}] [expr {$bottom + 0.16}]
        rect m2 [expr {$cx + min($sink_sx, $casc_sx) - 0.13}] [expr {$top - 0.16}] [expr {$cx + max($sink_sx, $casc_sx) + 0.13}] [expr {$bottom + 0.16}]
        via12 $cx [expr {$cy + [dict get $d_track $net]}]
    }
    if {!$active} continue

    # gate bars, broken at the dummy columns
    set first [expr {$col0 + $pitch}]
    set last [expr {$col0 + ($cols - 2) * $pitch}]
    set bar [expr {$my - $sink_w / 2.0}]
    rect m1 [expr {$vbn_x - 0.3}] [expr {$bar - 0.55}] [expr {$last + [pad_edge $sink_l 1]}] [expr {$bar - 0.16}]
    via13 $vbn_x [expr {$bar - 0.35}]
    set bar [expr {$cy + $casc_wf / 2.0}]
    rect m1 [expr {$first - [pad_edge $casc_l $casc_nf]}] [expr {$bar + 0.16}] [expr {$vbnc_x + 0.3}] [expr {$bar + 0.55}]
    via13 $vbnc_x [expr {$bar + 0.35}]
    foreach {net offset} $d_track {
        set y [expr {$cy + $offset}]
        set x [dict get $d_line $net]
        set start [expr {$col0 + [lindex [lsearch -all [lindex $sink_plan $row] $net] 0] * $pitch - 0.3}]
        rect m2 $start [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        via23 $x $y
        dict lappend d_ys $net $y
    }
}

# sink array straps
set array_top [expr {$rows * $row_pitch + 0.6}]
set vbnc_y [expr {$array_top + 0.7}]
pin VSS m3 [expr {$vss_x - 0.5}] -3.0 [expr {$vss_x + 0.5}] $array_top
set vbn_y [expr {$array_top - 0.4}]
pin VBN m3 [expr {$vbn_x - 0.2}] [expr {$row_pitch + 0.5}] [expr {$vbn_x + 0.2}] [expr {$vbn_y + 0.21}]
pin VBNC m3 [expr {$vbnc_x - 0.2}] 0.3 [expr {$vbnc_x + 0.2}] [expr {$vbnc_y + 0.2}]

# switch pairs, on side to GATE and off side to VDD
# The generator's w is one finger. D takes the inner stripes, so one strap joins both sides.
set vdd_x [expr {$array_right + 12.4}]
set gate_x [expr {$array_right + 14.4}]
set switch_pitch [expr {$switch_l + 0.29}]
foreach bit {0 1 2} nf $switch_nf y {60.0 65.0 71.0} {
    set first [stripe $switch_l $nf 0]
    set on_x [expr {$array_right + 6.0 - $first + 0.145}]
    set off_x [expr {$on_x + ($nf + 1) * $switch_pitch}]
    device switch_on$bit sky130_fd_pr__nfet_01v8_lvt $on_x $y w $switch_w l $switch_l nf $nf guard 0
    device switch_off$bit sky130_fd_pr__nfet_01v8_lvt $off_x $y w $switch_w l $switch_l nf $nf guard 0

    # metal2 tracks: D below, VDD in the middle, GATE above
    set low [expr {$y - 0.52}]
    set high [expr {$y + 0.52}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [stripe $switch_l $nf $j]
        if {$j % 2} {
            via12 [expr {$on_x + $sx}] $low
            via12 [expr {$off_x + $sx}] $low
        } else {
            via12 [expr {$on_x + $sx}] $high
            via12 [expr {$off_x + $sx}] $y
        }
    }
    set dx [dict get $d_line D$bit]
    dict lappend d_ys D$bit $low
    rect m2 [expr {$dx - 0.2}] [expr {$low - 0.16}] [expr {$off_x - $first - $switch_pitch + 0.13}] [expr {$low + 0.16}]
    via23 $dx $low
    rect m2 [expr {$off_x + $first - 0.13}] [expr {$y - 0.16}] [expr {max($vdd_x + 0.2, $off_x - $first + 0.13)}] [expr {$y + 0.16}]
    via23 $vdd_x $y
    rect m2 [expr {$on_x + $first - 0.13}] [expr {$high - 0.16}] [expr {$gate_x + 0.2}] [expr {$high + 0.16}]
    via23 $gate_x $high

    # The generator's gate pads are under the metal1 minimum area at this length, so bars join them.
    set edge [pad_edge $switch_l $nf]
    set pad [expr {$y + $switch_w / 2.0 + 0.16}]
    pin SW$bit m1 [expr {$on_x - $edge}] $pad [expr {$on_x + $edge}] [expr {$pad + 0.35}]
    pin SWB$bit m1 [expr {$off_x - $edge}] $pad [expr {$off_x + $edge}] [expr {$pad + 0.35}]
    set pad [expr {$y - $switch_w / 2.0 - 0.16}]
    rect m1 [expr {$on_x - $edge}] [expr {$pad - 0.35}] [expr {$on_x + $edge}] $pad
    rect m1 [expr {$off_x - $edge}] [expr {$pad - 0.35}] [expr {$off_x + $edge}] $pad
}
dict for {net ys} $d_ys {
    set x [dict get $d_line $net]
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# cascode bias decoupling on VBNC
set decap_y 12.0
set decap_sx [stripe $decap_l 1 1]
rect m2 [expr {$vbnc_x - 0.2}] 0.3 [expr {$array_right + 23.0}] 0.7
via23 $vbnc_x 0.5
tap p [expr {$array_right + 6.0}] -1.6 [expr {$array_right + 28.5}] -1.0
tap p [expr {$array_right + 6.0}] [expr {$decap_y + $decap_w / 2.0 + 1.0}] [expr {$array_right + 28.5}] [expr {$decap_y + $decap_w / 2.0 + 1.6}]
foreach name {decap0 decap1} x [list [expr {$array_right + 11.4}] [expr {$array_right + 22.4}]] {
    device $name sky130_fd_pr__nfet_01v8 $x $decap_y w $decap_w l $decap_l nf 1 guard 0
    foreach side {-1 1} {
        set sx [expr {$x + $side * $decap_sx}]
        set tap_top [expr {$decap_y + $decap_w / 2.0 + 1.3}]
        via13 $sx $decap_y
        via13 $sx -1.3
        via13 $sx $tap_top
        rect m3 [expr {$sx - 0.2}] -3.0 [expr {$sx + 0.2}] [expr {$tap_top + 0.2}]
    }
    set pad [expr {$decap_y - $decap_w / 2.0 - 0.275}]
    via12 $x $pad
    rect m2 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$pad + 0.16}]
}

# gate capacitor, top plate on GATE
set mim_x [expr {$gate_x + 19.0}]
set mim_y 42.5
device gate_cap sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w $mim_side l $mim_side
via34 $gate_x $mim_y
rect m4 [expr {$gate_x - 0.21}] [expr {$mim_y - 1.0}] [expr {$mim_x - $mim_side / 2.0}] [expr {$mim_y + 1.0}]
rect m3 [expr {$vss_x - 0.5}] -3.0 [expr {$mim_x + 11.0}] -2.0
rect m3 [expr {$mim_x + 10.0}] -3.0 [expr {$mim_x + 11.0}] [expr {$mim_y - $mim_side / 2.0 + 0.5}]

# source row, a dummy at each end
set source_plan {x S S S S S S S S x}
set main_wf [expr {$source_w / $source_nf}]
set source_wf [expr {$source_casc_w / $source_casc_nf}]
set source_base [expr {$array_top + 1.7}]
set cyp [expr {$source_base + 1.4 + $source_wf / 2.0}]
set mpy [expr {$source_base + 2.7 + $source_wf + $main_wf / 2.0}]
set main_low [expr {$mpy - $main_wf / 2.0}]
set main_top [expr {$mpy + $main_wf / 2.0}]
set ntap_y [expr {$main_top + 0.85}]
set src_sx [stripe $source_l $source_nf $source_nf]
set srcc_sx [stripe $source_casc_l $source_casc_nf $source_casc_nf]
set tp1_x [expr {$gate_x + 5.0}]
set tp2_x [expr {$gate_x + 9.0}]
set dcp_x [expr {$tp2_x + 15.0}]
set source_cols [llength $source_plan]
for {set col 0} {$col < $source_cols} {incr col} {
    set cx [expr {$col0 + $col * $pitch}]
    device source_$col sky130_fd_pr__pfet_01v8 $cx $mpy w $main_wf l $source_l nf $source_nf guard 0
    device source_casc_$col sky130_fd_pr__pfet_01v8 $cx $cyp w $source_wf l $source_casc_l nf $source_casc_nf guard 0
    if {[lindex $source_plan $col] eq "x"} {
        set half [expr {max($src_sx, $srcc_sx) + 0.115}]
        rect m1 [expr {$cx - $half}] [expr {$cyp - $source_wf / 2.0 - 0.39}] [expr {$cx + $half}] [expr {$main_top + 0.39}]
        via12 $cx $mpy
        continue
    }

    # even stripes of the main device on VDD, odd ones down to the cascode sources
    via12 $cx $cyp
    set top [expr {$cyp + $source_wf / 2.0 - 0.3}]
    set bottom [expr {$main_low + 0.3}]
    via12 [expr {$cx - $srcc_sx}] $top
    via12 [expr {$cx + $srcc_sx}] $top
    rect m2 [expr {$cx - $srcc_sx - 0.13}] [expr {$top - 0.16}] [expr {$cx + $srcc_sx + 0.13}] [expr {$top + 0.16}]
    for {set j 0} {$j <= $source_nf} {incr j} {
        set x [expr {$cx + [stripe $source_l $source_nf $j]}]
        if {$j % 2 == 0} {
            via12 $x $mpy
        } else {
            via12 $x $bottom
            rect m2 [expr {min($x, $cx + $srcc_sx) - 0.13}] [expr {$top - 0.16}] [expr {max($x, $cx + $srcc_sx) + 0.13}] [expr {$bottom + 0.16}]
        }
    }
}

# VBPC runs on to its decoupling beside the trim mirror, in metal4 over the right dummy and the trim wiring
set first [expr {$col0 + $pitch}]
set last [expr {$col0 + ($source_cols - 2) * $pitch}]
set dcp_y [expr {$cyp - $source_wf / 2.0 + $vbpc_cap_w / 2.0}]
set bar [expr {$cyp - $source_wf / 2.0}]
set bar_end [expr {$last + $pitch / 2.0 - 0.4}]
set cap_start [expr {$dcp_x - [pad_edge $vbpc_cap_l 1]}]
pin VBPC m1 [expr {$first - [pad_edge $source_casc_l $source_casc_nf]}] [expr {$bar - 0.55}] [expr {$bar_end + 0.2}] [expr {$bar - 0.16}]
rect m1 $cap_start [expr {$bar - 0.55}] [expr {$dcp_x + [pad_edge $vbpc_cap_l 1]}] [expr {$bar - 0.16}]
foreach x [list $bar_end [expr {$cap_start + 0.5}]] {
    via13 $x [expr {$bar - 0.35}]
    via34 $x [expr {$bar - 0.35}]
    rect m3 [expr {$x - 0.25}] [expr {$bar - 0.6}] [expr {$x + 0.25}] [expr {$bar - 0.1}]
}
rect m4 [expr {$bar_end - 0.21}] [expr {$bar - 0.56}] [expr {$cap_start + 0.71}] [expr {$bar - 0.14}]
pin VBP m1 [expr {$first - [pad_edge $source_l $source_nf]}] [expr {$main_top + 0.16}] [expr {$last + [pad_edge $source_l $source_nf]}] [expr {$main_top + 0.55}]
rect m2 1.0 [expr {$mpy - 0.2}] [expr {$dcp_x + 12.0}] [expr {$mpy + 0.2}]
via23 $vdd_x $mpy
rect m2 [expr {$first - 1.5}] [expr {$cyp - 0.2}] [expr {$gate_x + 0.2}] [expr {$cyp + 0.2}]
via23 $gate_x $cyp

# VBPC decoupling, one cap in each band
set dcp_sx [stripe $vbpc_cap_l 1 1]
device vbpc_cap0 sky130_fd_pr__pfet_01v8 $dcp_x $dcp_y w $vbpc_cap_w l $vbpc_cap_l nf 1 guard 0
device vbpc_cap1 sky130_fd_pr__pfet_01v8 $dcp_x $mpy w $vbpc_cap_w l $vbpc_cap_l nf 1 guard 0
rect m1 [expr {$dcp_x - 0.2}] [expr {$dcp_y + $vbpc_cap_w / 2.0 + 0.16}] [expr {$dcp_x + 0.2}] [expr {$mpy - $vbpc_cap_w / 2.0 - 0.16}]
foreach side {-1 1} {
    via12 [expr {$dcp_x + $side * $dcp_sx}] $mpy
    via12 [expr {$dcp_x + $side * $dcp_sx}] $dcp_y
}
rect m2 [expr {$dcp_x - $dcp_sx - 0.13}] [expr {$dcp_y - 0.16}] [expr {$dcp_x + $dcp_sx + 0.13}] [expr {$dcp_y + 0.16}]
rect m2 [expr {$dcp_x - $dcp_sx - 0.13}] [expr {$dcp_y - 0.16}] [expr {$dcp_x - $dcp_sx + 0.13}] $mpy

# well taps above, below and between the main devices, which are too tall for the rows alone
set ntap_low [expr {$cyp - $source_wf / 2.0 - 1.35}]
set well_right [expr {$dcp_x + $vbpc_cap_l / 2.0 + 2.2}]
tap n 1.0 $ntap_y $well_right [expr {$ntap_y + 0.6}]
tap n 1.0 $ntap_low [expr {$last + 2.3}] [expr {$ntap_low + 0.6}]
via13 $vdd_x [expr {$ntap_y + 0.3}]
via12 [expr {$vdd_x - 0.5}] [expr {$ntap_low + 0.3}]
rect m2 [expr {$vdd_x - 0.63}] [expr {$ntap_low + 0.14}] [expr {$vdd_x + 0.2}] [expr {$ntap_low + 0.46}]
via23 $vdd_x [expr {$ntap_low + 0.3}]
foreach x [concat [lmap col {0 1 2 3 4 5 6 7 8} {expr {$col0 + ($col + 0.5) * $pitch}}] [expr {($tp1_x + $tp2_x) / 2.0}]] {
    tap n [expr {$x - 0.3}] $main_low [expr {$x + 0.3}] [expr {$main_top - 0.2}]
    via12 $x $mpy
}
foreach x [list [expr {$dcp_x - $vbpc_cap_l / 2.0 - 1.6}] [expr {$well_right - 0.6}]] {
    tap n $x [expr {$bar + 0.1}] [expr {$x + 0.6}] [expr {$ntap_y + 0.6}]
    via12 [expr {$x + 0.3}] $mpy
}
rect nwell 0.6 [expr {$ntap_low - 0.4}] [expr {$well_right + 0.4}] [expr {$ntap_y + 1.0}]
pin VDD m3 [expr {$vdd_x - 0.3}] 59.5 [expr {$vdd_x + 0.3}] [expr {$ntap_y + 0.5}]
pin GATE m3 [expr {$gate_x - 0.4}] [expr {$mim_y - 1.0}] [expr {$gate_x + 0.4}] [expr {$cyp + 0.2}]

# trim mirror, PMOS beside the source row with their gate pads in line
set tp_sx [stripe $trim_p_l 1 1]
set tp2_y [expr {$mpy + ($trim_p1_w - $trim_p2_w) / 2.0}]
device trim_p1 sky130_fd_pr__pfet_01v8_lvt $tp1_x $mpy w $trim_p1_w l $trim_p_l nf 1 guard 0
device trim_p2 sky130_fd_pr__pfet_01v8_lvt $tp2_x $tp2_y w $trim_p2_w l $trim_p_l nf 1 guard 0
via12 [expr {$tp1_x - $tp_sx}] $mpy
via12 [expr {$tp2_x - $tp_sx}] $mpy
set bar [expr {$mpy + $trim_p1_w / 2.0}]
rect m1 [expr {$tp1_x - [pad_edge $trim_p_l 1]}] [expr {$bar + 0.16}] [expr {$tp2_x + [pad_edge $trim_p_l 1]}] [expr {$bar + 0.55}]
rect m1 [expr {$tp1_x + $tp_sx - 0.115}] [expr {$bar - 0.3}] [expr {$tp1_x + $tp_sx + 0.115}] [expr {$bar + 0.55}]
set tp_bottom [expr {$mpy - $trim_p1_w / 2.0 + 0.3}]
set tp2_bottom [expr {$tp2_y - $trim_p2_w / 2.0 + 0.3}]
via12 [expr {$tp1_x + $tp_sx}] $tp_bottom
via13 [expr {$tp2_x + $tp_sx}] $tp2_bottom

# trim input, degeneration and NMOS mirror
set ti_x $tp1_x
set ti_y 88.0
set res_x [expr {$tp1_x + 4.0}]
set tn1_x [expr {$tp1_x + 8.0}]
set tn2_x [expr {$tp1_x + 12.0}]
set tn_y 76.0
set tnc_y 100.0
set tap_low 62.0
set tap_high 112.3
device trim_in sky130_fd_pr__nfet_01v8_lvt $ti_x $ti_y w $trim_in_w l $trim_in_l nf 1 guard 0
device trim_res sky130_fd_pr__res_high_po_0p69 $res_x $ti_y w $trim_res_w l $trim_res_l guard 0
device trim_n1 sky130_fd_pr__nfet_01v8 $tn1_x $tn_y w $trim_n_w l $trim_n_l nf 1 guard 0
device trim_n2 sky130_fd_pr__nfet_01v8 $tn2_x $tn_y w $trim_n_w l $trim_n_l nf 1 guard 0
device trim_casc sky130_fd_pr__nfet_01v8 $tn2_x $tnc_y w $trim_n_w l $trim_n_l nf 1 guard 0
tap p [expr {$ti_x - 2.4}] $tap_low [expr {$tn2_x + 5.0}] [expr {$tap_low + 0.6}]
tap p [expr {$ti_x - 2.4}] $tap_high [expr {$tn2_x + 5.0}] [expr {$tap_high + 0.6}]
tap p [expr {$ti_x - 2.4}] $tap_low [expr {$ti_x - 1.8}] [expr {$tap_high + 0.6}]
set tap_mid [expr {($tn_y + $trim_n_w / 2.0 + $tnc_y - $trim_n_w / 2.0) / 2.0 - 0.3}]
tap p [expr {$tn1_x - 2.0}] $tap_mid [expr {$tn2_x + 3.5}] [expr {$tap_mid + 0.6}]
via12 [expr {$tn2_x + 3.2}] [expr {$tap_mid + 0.3}]
via12 [expr {$tn2_x + 3.2}] [expr {$tap_low + 0.3}]
rect m2 [expr {$tn2_x + 3.07}] [expr {$tap_low + 0.14}] [expr {$tn2_x + 3.33}] [expr {$tap_mid + 0.46}]
via13 [expr {$tn2_x + 4.0}] [expr {$tap_low + 0.3}]
rect m3 [expr {$tn2_x + 3.8}] [expr {$mim_y + $mim_side / 2.0}] [expr {$tn2_x + 4.2}] [expr {$tap_low + 0.5}]

set ti_sx [stripe $trim_in_l 1 1]
set ti_pad [expr {max($trim_in_l / 2.0 - 0.02, 0.145)}]
set pad [expr {$ti_y - $trim_in_w / 2.0 - 0.39}]
pin VCTL m1 [expr {$ti_x - $ti_pad}] $pad [expr {$ti_x + $ti_pad}] [expr {$pad + 0.23}]
set td_y [expr {$ti_y + $trim_in_w / 2.0 - 0.3}]
via12 [expr {$ti_x + $ti_sx}] $td_y
rect m2 [expr {$ti_x + $ti_sx - 0.13}] [expr {$td_y - 0.16}] [expr {$tp1_x + $tp_sx + 0.13}] [expr {$tp_bottom + 0.16}]
set ts_y [expr {$ti_y - $trim_in_w / 2.0 + 0.3}]
set res_end [expr {$trim_res_l / 2.0 + 1.0}]
via12 [expr {$ti_x - $ti_sx}] $ts_y
via12 $res_x [expr {$ti_y - $res_end}]
rect m2 [expr {$ti_x - $ti_sx - 0.13}] [expr {$ts_y - 0.16}] [expr {$res_x + 0.13}] [expr {$ts_y + 0.16}]
rect m2 [expr {$res_x - 0.13}] [expr {$ts_y - 0.16}] [expr {$res_x + 0.13}] [expr {$ti_y - $res_end + 0.16}]
rect m1 [expr {$res_x - 0.295}] [expr {$ti_y + $res_end}] [expr {$res_x + 0.295}] [expr {$tap_high + 0.3}]

set tn_sx [stripe $trim_n_l 1 1]
set tn_pad [expr {max($trim_n_l / 2.0 - 0.02, 0.145)}]
set bar [expr {$tn_y - $trim_n_w / 2.0}]
rect m1 [expr {$tn1_x - $tn_pad}] [expr {$bar - 0.55}] [expr {$tn2_x + $tn_pad}] [expr {$bar - 0.16}]
rect m1 [expr {$tn1_x + $tn_sx - 0.115}] [expr {$bar - 0.55}] [expr {$tn1_x + $tn_sx + 0.115}] [expr {$bar + 0.3}]
foreach x [list $tn1_x $tn2_x] {
    via12 [expr {$x - $tn_sx}] [expr {$bar + 1.0}]
    via12 [expr {$x - $tn_sx}] [expr {$tap_low + 0.3}]
    rect m2 [expr {$x - $tn_sx - 0.13}] [expr {$tap_low + 0.14}] [expr {$x - $tn_sx + 0.13}] [expr {$bar + 1.16}]
}
set tm_x [expr {$tp2_x + $tp_sx}]
set tn_top [expr {$tn_y + $trim_n_w / 2.0 - 0.3}]
via12 [expr {$tn1_x + $tn_sx}] $tn_top
via23 $tm_x $tn_top
rect m2 [expr {$tm_x - 0.2}] [expr {$tn_top - 0.16}] [expr {$tn1_x + $tn_sx + 0.13}] [expr {$tn_top + 0.16}]
rect m3 [expr {$tm_x - 0.2}] [expr {$tn_top - 0.2}] [expr {$tm_x + 0.2}] [expr {$tp2_bottom + 0.2}]
set tnc_bottom [expr {$tnc_y - $trim_n_w / 2.0 + 0.3}]
via12 [expr {$tn2_x + $tn_sx}] $tn_top
via12 [expr {$tn2_x + $tn_sx}] $tnc_bottom
rect m2 [expr {$tn2_x + $tn_sx - 0.13}] [expr {$tn_top - 0.16}] [expr {$tn2_x + $tn_sx + 0.13}] [expr {$tnc_bottom + 0.16}]
via12 [expr {$tn2_x - $tn_sx}] $tnc_y
rect m2 [expr {$gate_x - 0.2}] [expr {$tnc_y - 0.16}] [expr {$tn2_x - $tn_sx + 0.13}] [expr {$tnc_y + 0.16}]
via23 $gate_x $tnc_y
set pad [expr {$tnc_y + $trim_n_w / 2.0 + 0.275}]
via12 $tn2_x $pad
rect m2 [expr {$tn2_x - 0.2}] [expr {$pad - 0.16}] [expr {$tn2_x + 0.2}] [expr {$vbnc_y + 0.2}]
via23 $tn2_x $vbnc_y
rect m3 [expr {$tn2_x - 0.3}] [expr {$vbnc_y - 0.3}] [expr {$tn2_x + 0.3}] [expr {$vbnc_y + 0.3}]
via34 $tn2_x $vbnc_y
via34 $vbnc_x $vbnc_y
rect m4 [expr {$vbnc_x - 0.3}] [expr {$vbnc_y - 0.3}] [expr {$tn2_x + 0.3}] [expr {$vbnc_y + 0.3}]

# trim offset sink on VBN, above the NMOS mirror
set toff_x $tn1_x
set toff_y [expr {$tnc_y - 4.0}]
set toff_sx [stripe $trim_off_l 1 1]
device trim_off sky130_fd_pr__nfet_01v8 $toff_x $toff_y w $trim_off_w l $trim_off_l nf 1 guard 0
set y [expr {$toff_y + $trim_off_w / 2.0 - 0.3}]
via12 [expr {$toff_x + $toff_sx}] $y
via23 $tm_x $y
rect m2 [expr {$tm_x - 0.2}] [expr {$y - 0.16}] [expr {$toff_x + $toff_sx + 0.13}] [expr {$y + 0.16}]
set y [expr {$toff_y - $trim_off_w / 2.0 + 0.3}]
via12 [expr {$toff_x - $toff_sx}] $y
via12 [expr {$toff_x - $toff_sx}] [expr {$tap_mid + 0.3}]
rect m2 [expr {$toff_x - $toff_sx - 0.13}] [expr {$tap_mid + 0.14}] [expr {$toff_x - $toff_sx + 0.13}] [expr {$y + 0.16}]
set pad [expr {$toff_y + $trim_off_w / 2.0 + 0.275}]
via13 $toff_x $pad
rect m3 [expr {$toff_x - 0.2}] $pad [expr {$toff_x + 0.2}] [expr {$vbn_y + 0.2}]
via34 $toff_x $vbn_y
via34 $vbn_x $vbn_y
rect m4 [expr {$vbn_x - 0.2}] [expr {$vbn_y - 0.2}] [expr {$toff_x + 0.2}] [expr {$vbn_y + 0.2}]

end_block pump_core
