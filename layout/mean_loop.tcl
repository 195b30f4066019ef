# mean_loop layout from the sky130 device generators, written to build/layout/mean_loop.gds

source layout/draw.tcl
begin_block mean_loop

# generator names, the cell edge below the diffusion and the gate pad above it
set kinds {
    n sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
}
set diff_below {n 0.13 nl 0.18 p 0.31 pl 0.31}
set pad_above {n 0.16 nl 0.16 p 0.205 pl 0.205}

# Transistors carry their gate contact on top only, so the source and drain stripes can run
# straight down in metal1 to the tracks below the row.
proc fet {name kind x y w l nf} {
    global staged kinds diff_below
    incr staged
    set spot [internal [expr {-500.0 - $staged * 100.0}]]
    box values $spot 0 $spot 0
    magic::gencell sky130::[dict get $kinds $kind] $name w $w l $l nf $nf guard 0 topc 1 botc 0
    select cell $name
    set bb [box values]
    set width [expr {([lindex $bb 2] - [lindex $bb 0]) * [cif scale output]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $w / 2.0 - [dict get $diff_below $kind]}]um
    select clear
}

# res_high_po in the generator's snake shape, one device for the whole length
proc snake {name x0 y0 nx l flip} {
    global staged
    incr staged
    set spot [internal [expr {-500.0 - $staged * 100.0}]]
    box values $spot 0 $spot 0
    if {$nx > 1} {
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx snake 1 guard 0
    } else {
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l guard 0
    }
    select cell $name
    if {$flip} { sideways }
    move to ${x0}um ${y0}um
    select clear
}

# metal1 on a resistor end, whose generator stops at local interconnect
proc res_end {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
}

# Every channel is a set of metal2 tracks, one net each. Nets that leave their channel go up or
# down a metal3 trunk over the left rows. Stubs are metal1 and run vertically only.
set pitch 0.6
proc channel {name y0 nets} {
    global track pitch
    set k 0
    foreach net $nets {
        foreach one [split $net |] { dict set track $name $one [expr {$y0 + $k * $pitch}] }
        incr k
    }
}
set track {}
set touches {}
proc touch {channel net x} {
    global touches
    dict lappend touches $channel,$net $x
}

# Bottom channel, shared by the reset row and the loop row; pairs share a track where they never
# overlap. VDD for the OTA mirror takes the lowest track, and VCTL and TAIL the two highest, which
# run on between the OTA pair and its mirror.
set bottom_y 1.2
channel bottom $bottom_y {VDD NB PREF ITAIL DA DB RTAIL|SA RMIR|SB ROUT VBIAS HOLD GATE RIN ZN RTAILM|RSTB VCTL TAIL}
set row_y 11.5
channel loop_gates 16.5 {VBIAS ITAIL NB FILTA}
channel reset_gates 32.5 {ITAIL RST RIN VBIAS RSTB}
set ptap_y 35.5
set ntap_pmos 41.6
set well_y [expr {$ntap_pmos - 0.3}]
channel pmos 42.8 {PREF DA DB VCTL NB HOLD VBIAS ZN ROUT GATE RIN RMIR RSTB}
set pmos_y 50.6
channel pmos_gates 70.1 {PREF DA DB RSTB RST}
set ntap_top 73.1
set well_top 74.2

# trunks over the left rows
set trunk_x {}
set x 13.8
foreach net {VBIAS ITAIL DA DB PREF NB ZN RST RSTB GATE HOLD RIN RMIR ROUT} {
    dict set trunk_x $net $x
    set x [expr {$x + 0.8}]
}
set trunk_y {}
proc trunk_touch {net y} {
    global trunk_y
    dict lappend trunk_y $net $y
}

# A row entry is a tap strip, or a device with its stripe nets from the left and its gate net.
# Stripes on a supply run down to the tap strip at supply_y.
set gap 1.0
set devices {}
proc row {x y sd_channel gate_channel supply supply_y tap_y1 entries} {
    global gap pad_above devices track
    foreach entry $entries {
        lassign $entry name kind w l nf nets gate
        if {$name eq "tap"} {
            tap [expr {$supply eq "VSS" ? "p" : "n"}] $x [expr {$supply_y - 0.3}] [expr {$x + 0.6}] $tap_y1
            set x [expr {$x + 0.6 + $gap}]
            continue
        }
        set width [expr {$nf * $l + ($nf + 1) * 0.29}]
        set cx [expr {$x + $width / 2.0}]
        set cy [expr {$y + $w / 2.0}]
        fet $name $kind $cx $cy $w $l $nf
        lappend devices [list $name $cx]
        set x [expr {$x + $width + $gap}]
        set pad [expr {$y + $w + [dict get $pad_above $kind]}]
        set edge [pad_edge $l $nf]

        # dummy: every terminal on one sheet of metal1
        if {$gate eq $supply} {
            set sx [stripe $l $nf 0]
            rect m1 [expr {$cx + $sx - 0.115}] [expr {$y + 0.3}] [expr {$cx - $sx + 0.115}] [expr {$pad + 0.23}]
        }

        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $nets $j]
            set sx [expr {$cx + [stripe $l $nf $j]}]
            if {$net eq $supply} {
                rect m1 [expr {$sx - 0.115}] [expr {$supply_y - 0.2}] [expr {$sx + 0.115}] [expr {$y + 0.3}]
                continue
            }
            set ty [dict get $track $sd_channel $net]
            rect m1 [expr {$sx - 0.115}] [expr {$ty - 0.16}] [expr {$sx + 0.115}] [expr {$y + 0.3}]
            via12 $sx $ty
            touch $sd_channel $net $sx
        }
        if {$gate eq $supply} continue

        rect m1 [expr {$cx - $edge}] $pad [expr {$cx + $edge}] [expr {$pad + 0.23}]
        set ty [dict get $track $gate_channel $gate]
        rect m1 [expr {$cx - 0.15}] $pad [expr {$cx + 0.15}] [expr {$ty + 0.16}]
        via12 $cx $ty
        touch $gate_channel $gate $cx
    }
    return $x
}
proc at {name} {
    global devices
    foreach entry $devices {
        if {[lindex $entry 0] eq $name} { return [lindex $entry 1] }
    }
    error "no device $name"
}

# reset amplifier and switches, NMOS
set left 12.0
set reset_end [row [expr {$left + 0.6 + $gap}] $row_y bottom reset_gates VSS 0.3 0 {
    {xmrt n 20 0.5 3 {VSS RTAILM VSS RTAILM} ITAIL}
    {xmrs n 20 0.15 1 {RTAILM RTAIL} RST}
    {xm5 n 20 1 1 {RTAIL RMIR} RIN}
    {xm6 n 20 1 1 {RTAIL ROUT} VBIAS}
    {xshn nl 8 0.15 1 {VBIAS HOLD} RST}
    {xrinn nl 1 0.15 1 {GATE RIN} RST}
    {xrinpk n 0.5 0.15 1 {VBIAS RIN} RSTB}
    {xspk n 0.5 0.15 1 {VBIAS ROUT} RSTB}
    {xson nl 2 0.15 1 {VCTL ROUT} RST}
    {xszn nl 2 0.15 1 {VCTL ZN} RST}
    {xrstn n 0.5 0.15 1 {VSS RSTB} RST}
}]
set divide $reset_end

# VCTL runs up beside Cz, nearest its devices, 1.34 um clear of the MiM as its rules ask
dict set trunk_x VCTL [expr {$divide - 1.2}]

# loop row: tail mirrors and the slew-assist pair
set loop_end [row [expr {$divide + 0.6 + $gap}] $row_y bottom loop_gates VSS 0.3 16.0 {
    {xmnb n 1 2 1 {VSS NB} NB}
    {xmno n 1 2 1 {VSS VCTL} NB}
    {xmpr n 1 1 1 {VSS PREF} ITAIL}
    {xmdio n 2 1 1 {VSS ITAIL} ITAIL}
    {xmtail n 0.5 5 1 {VSS TAIL} ITAIL}
    {xmta n 1 1 1 {VSS SA} ITAIL}
    {xmtb n 1 1 1 {VSS SB} ITAIL}
    {tap}
    {xma1 nl 4 1 1 {SA DA} FILTA}
    {xma2 nl 4 1 1 {SB DB} VBIAS}
    {tap}
}]
set loop_tap [expr {$loop_end - $gap}]

# OTA pair over its mirror
# The mirror row lies under the pair with its gate pads facing up, so MIR is one metal1 bar along
# those pads, with xm3's drains bridged onto it and xm1's drains dropped straight onto it. Only
# VCTL and TAIL run between the rows. xm1 sits inside xm2 so that its gates and the filtered end
# of xrlp meet on one short bar.
set mirror_y 8.3
set mirror_gap 0.6
set mirror_pitch [expr {4 + 2 * 0.29 + $mirror_gap}]
set mirror_half [expr {2.5 * $mirror_pitch + 2.29}]
set mirror_pad [expr {$mirror_y + 0.5 + [dict get $pad_above p]}]
set mirror_tap_y 7.0
set ota_x [expr {$loop_tap + $mirror_half + 0.6}]
set pair_pitch [expr {2 + 2 * 0.29 + $gap}]
set pair_pad [expr {$row_y + 2 + [dict get $pad_above nl]}]

# mirror in common centroid with a dummy at each end, xm4's drains meeting in the middle gap
set k 0
foreach {name nets} {
    xm3_dummy0 {VDD VDD}
    xm3_0 {MIR VDD}
    xm4_0 {VDD VCTL}
    xm4_1 {VCTL VDD}
    xm3_1 {VDD MIR}
    xm3_dummy1 {VDD VDD}
} {
    set cx [expr {$ota_x + ($k - 2.5) * $mirror_pitch}]
    incr k
    fet $name p $cx [expr {$mirror_y + 0.25}] 0.5 4 1
    foreach net $nets side {-1 1} {
        set sx [expr {$cx + $side * [stripe 4 1 1]}]
        switch $net {
            VDD {
                rect m1 [expr {$sx - 0.115}] [expr {$mirror_tap_y + 0.1}] [expr {$sx + 0.115}] [expr {$mirror_y + 0.3}]
            }
            MIR {
                set inner [expr {$cx + $side * ([pad_edge 4 1] - 0.1)}]
                set outer [expr {$sx + $side * 0.115}]
                rect m1 [expr {min($inner, $outer)}] [expr {$mirror_y + 0.3}] [expr {max($inner, $outer)}] [expr {$mirror_pad + 0.23}]
            }
            VCTL {
                set gx [expr {$sx + $side * (0.145 + $mirror_gap / 2.0)}]
                set via_y [expr {$mirror_y + 0.25}]
                rect m1 [expr {min($sx, $gx) - 0.13}] [expr {$via_y - 0.16}] [expr {max($sx, $gx) + 0.13}] [expr {$via_y + 0.16}]
                via12 $gx $via_y
                rect m2 [expr {$gx - 0.13}] $via_y [expr {$gx + 0.13}] [dict get $track bottom VCTL]
                touch bottom VCTL $gx
            }
        }
    }
    if {$nets eq {VDD VDD}} {
        set edge [expr {[stripe 4 1 1] + 0.115}]
        rect m1 [expr {$cx - $edge}] [expr {$mirror_y + 0.3}] [expr {$cx + $edge}] [expr {$mirror_pad + 0.23}]
    }
}
set mirror_bar [expr {1.5 * $mirror_pitch + [pad_edge 4 1]}]
rect m1 [expr {$ota_x - $mirror_bar}] $mirror_pad [expr {$ota_x + $mirror_bar}] [expr {$mirror_pad + 0.23}]

# mirror well and its tap, fed from the VDD track
tap n [expr {$ota_x - $mirror_half}] $mirror_tap_y [expr {$ota_x + $mirror_half}] [expr {$mirror_tap_y + 0.6}]
rect nwell [expr {$ota_x - $mirror_half - 0.2}] [expr {$mirror_tap_y - 0.2}] [expr {$ota_x + $mirror_half + 0.2}] [expr {$mirror_y + 1.0}]
set riser_x [expr {$ota_x - $mirror_half + 0.3}]
via12 $riser_x [dict get $track bottom VDD]
rect m1 [expr {$riser_x - 0.115}] [dict get $track bottom VDD] [expr {$riser_x + 0.115}] [expr {$mirror_tap_y + 0.3}]
touch bottom VDD $riser_x

# input pair in common centroid with a dummy at each end
set k 0
foreach {name nets gate} {
    xm1_dummy0 {VSS VSS} VSS
    xm2_0 {VCTL TAIL} VBIAS
    xm1_0 {TAIL MIR} FILT
    xm1_1 {MIR TAIL} FILT
    xm2_1 {TAIL VCTL} VBIAS
    xm1_dummy1 {VSS VSS} VSS
} {
    set cx [expr {$ota_x + ($k - 2.5) * $pair_pitch}]
    incr k
    fet $name nl $cx [expr {$row_y + 1.0}] 2 2 1
    foreach net $nets side {-1 1} {
        set sx [expr {$cx + $side * [stripe 2 1 1]}]
        switch $net {
            VSS {}
            MIR {
                rect m1 [expr {$sx - 0.115}] $mirror_pad [expr {$sx + 0.115}] [expr {$row_y + 0.3}]
            }
            default {
                set ty [dict get $track bottom $net]
                rect m1 [expr {$sx - 0.115}] [expr {$ty - 0.16}] [expr {$sx + 0.115}] [expr {$row_y + 0.3}]
                via12 $sx $ty
                touch bottom $net $sx
            }
        }
    }
    switch $gate {
        VSS {
            set edge [expr {[stripe 2 1 1] + 0.115}]
            rect m1 [expr {$cx - $edge}] [expr {$row_y + 0.3}] [expr {$cx + $edge}] [expr {$pair_pad + 0.23}]
        }
        VBIAS {
            set ty [dict get $track loop_gates VBIAS]
            rect m1 [expr {$cx - 0.15}] $pair_pad [expr {$cx + 0.15}] [expr {$ty + 0.16}]
            via12 $cx $ty
            touch loop_gates VBIAS $cx
        }
    }
}

# xm1's gates joined across the middle gap
rect m1 [expr {$ota_x - 0.9}] $pair_pad [expr {$ota_x + 0.9}] [expr {$pair_pad + 0.23}]

# substrate taps beside the pair, their dummies bridged to them
set pair_half [expr {2.5 * $pair_pitch + 1.29}]
set pair_tap_y [expr {$row_y - 1.2}]
set pair_left [expr {$ota_x - $pair_half - $gap}]
set pair_right [expr {$ota_x + $pair_half + $gap}]
tap p [expr {$pair_left - 0.6}] $pair_tap_y $pair_left 16.0
tap p $pair_right $pair_tap_y [expr {$pair_right + 0.6}] 16.0
rect m1 [expr {$loop_tap - 0.05}] 12.85 [expr {$ota_x - $pair_half + 0.2}] 13.15
rect m1 [expr {$ota_x + $pair_half - 0.2}] 12.85 [expr {$pair_right + 0.55}] 13.15
set ota_end [expr {$ota_x + $mirror_half + 0.2}]

# slew-assist mirrors and the PMOS switches
set pmos_end [row 13.0 $pmos_y pmos pmos_gates VDD [expr {$ntap_pmos + 0.3}] [expr {$pmos_y + 18.4}] {
    {xmpd p 16 1 1 {VDD PREF} PREF}
    {xmsa p 18.4 1 1 {VDD DA} PREF}
    {xmsb p 18.4 1 1 {VDD DB} PREF}
    {xmda p 16 1 1 {VDD DA} DA}
    {xmdb p 16 1 1 {VDD DB} DB}
    {tap}
    {xmoa p 16 1 1 {VDD VCTL} DA}
    {xmob p 16 1 1 {VDD NB} DB}
    {xshp pl 16 0.35 1 {VBIAS HOLD} RSTB}
    {xszp pl 4 0.35 1 {ZN VCTL} RSTB}
    {xsop pl 4 0.35 1 {VCTL ROUT} RSTB}
    {xrinp pl 2 0.35 1 {GATE RIN} RSTB}
    {xmoff p 1 0.15 1 {VDD RMIR} RST}
    {xrstp p 1 0.15 1 {VDD RSTB} RST}
    {tap}
}]

# reset mirror xm7 and xm8, two fingers each between well taps
set reset_mirror_y 1.0
set reset_mirror_w 80
set reset_mirror_l 1
set reset_mirror_top [expr {$reset_mirror_y + $reset_mirror_w}]
set x7 3.035
set x8 7.505
fet xm7 p $x7 [expr {$reset_mirror_y + $reset_mirror_w / 2.0}] $reset_mirror_w $reset_mirror_l 2
fet xm8 p $x8 [expr {$reset_mirror_y + $reset_mirror_w / 2.0}] $reset_mirror_w $reset_mirror_l 2
tap n 0.5 0.5 1.1 [expr {$reset_mirror_top - 0.5}]
tap n 4.97 0.5 5.57 [expr {$reset_mirror_top - 0.5}]
tap n 9.44 0.5 10.04 [expr {$reset_mirror_top - 0.5}]
rect m1 0.55 $reset_mirror_y 1.86 [expr {$reset_mirror_top - 0.5}]
rect m1 4.21 $reset_mirror_y 6.33 [expr {$reset_mirror_top - 0.5}]
rect m1 8.68 $reset_mirror_y 9.99 [expr {$reset_mirror_top - 0.5}]
foreach y {0.8 25.0 75.0} {
    foreach x {0.8 5.27 9.74} { via12 $x $y }
    rect m2 0.67 [expr {$y - 0.16}] 9.87 [expr {$y + 0.16}]
}
set pad [expr {$reset_mirror_top + 0.205}]
rect m1 [expr {$x7 - [pad_edge $reset_mirror_l 2]}] $pad [expr {$x8 + [pad_edge $reset_mirror_l 2]}] [expr {$pad + 0.4}]
rect m1 [expr {$x7 - 0.115}] [expr {$reset_mirror_top - 0.3}] [expr {$x7 + 0.115}] [expr {$pad + 0.2}]
via12 $x7 60.0
rect m2 [expr {$x7 - 0.13}] 59.84 [expr {[dict get $trunk_x RMIR] + 0.2}] 60.16
via23 [dict get $trunk_x RMIR] 60.0
trunk_touch RMIR 60.0
via12 $x8 62.0
rect m2 [expr {$x8 - 0.13}] 61.84 [expr {[dict get $trunk_x ROUT] + 0.2}] 62.16
via23 [dict get $trunk_x ROUT] 62.0
trunk_touch ROUT 62.0

# well taps for the PMOS row, joined to the reset mirror's taps
set well_right [expr {$pmos_end + 0.5}]
tap n 9.44 $ntap_pmos $well_right [expr {$ntap_pmos + 0.6}]
tap n 9.44 $ntap_top $well_right [expr {$ntap_top + 0.6}]
rect nwell 0 0 10.6 [expr {$reset_mirror_top + 1.0}]
rect nwell 9.6 $well_y [expr {$well_right + 0.5}] $well_top

# VDD track from the reset mirror's right tap, joined to the strap below it
via12 9.74 [dict get $track bottom VDD]
rect m2 9.61 0.8 9.87 [dict get $track bottom VDD]
touch bottom VDD 9.74

# Cz, top plate on ZN; the resistors lie under it on the bottom plate's side
set cz_x [expr {$divide + 0.6}]
set cz_y 21.8
set cz_side 62
device xcz sky130_fd_pr__cap_mim_m3_1 [expr {$cz_x + 31.93}] [expr {$cz_y + 31.2}] w $cz_side l $cz_side wmax $cz_side lmax $cz_side
set cz_right [expr {$cz_x + 63.86}]
set cz_top [expr {$cz_y + 62.4}]

# substrate taps: bottom strip, a ring around the reset row, strips between the loop groups
set right [expr {max($ota_end, $cz_right) + 0.4}]
tap p $left 0 $right 0.6
tap p $left 0 [expr {$left + 0.6}] [expr {$ptap_y + 0.6}]
tap p $divide 0 [expr {$divide + 0.6}] [expr {$ptap_y + 0.6}]
tap p $left $ptap_y [expr {$divide + 0.6}] [expr {$ptap_y + 0.6}]

# Low-pass resistors, the GATE ends meeting at the top. The lengths per finger are trimmed so that
# Magic extracts the schematic's length.
set resistor_y 19.6
set resistor_low [expr {$resistor_y + 1.08}]
set xma1_x [at xma1]
set assist_left [expr {$xma1_x - 0.175}]
set assist_nx 19
set assist_right [expr {$assist_left + $assist_nx * 0.83 - 0.48}]
snake xrla $assist_left $resistor_y $assist_nx 57.99 0
set filta_x [expr {$assist_left + 0.175}]
res_end $filta_x $resistor_low
set ty [dict get $track loop_gates FILTA]
rect m1 [expr {$filta_x - 0.145}] [expr {$ty - 0.16}] [expr {$filta_x + 0.145}] $resistor_low
via12 $filta_x $ty
touch loop_gates FILTA $filta_x

# xrlp starts just above the VBIAS track, its filtered end straight over xm1's gate bar
set filter_y 15.6
set filter_low [expr {$filter_y + 1.08}]
set filter_nx 9
set filter_left [expr {$ota_x - 0.175}]
set filter_right [expr {$filter_left + $filter_nx * 0.83 - 0.48}]
snake xrlp $filter_left $filter_y $filter_nx 61.46 0
res_end $ota_x $filter_low
rect m1 [expr {$ota_x - 0.145}] $pair_pad [expr {$ota_x + 0.145}] $filter_low

set gate_y [expr {$cz_top - 1.5}]
set assist_top [expr {$resistor_y + 57.99 - 1.08}]
set filter_top [expr {$filter_y + 61.46 - 1.08}]
set filter_top_x [expr {$filter_right - 0.175}]
foreach {x y} [list [expr {$assist_right - 0.175}] $assist_top $filter_top_x $filter_top] {
    res_end $x $y
    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$gate_y + 0.16}]
    via12 $x $gate_y
}

# zero resistor and degeneration, their ends dropped in metal3 to the bottom channel
set zero_x [expr {$well_right + 2.0}]
set degen_x [expr {$zero_x + 2 * 0.83 - 0.48 + 1.9}]
snake xrz $zero_x $resistor_y 2 41.52 0
snake xrs $degen_x $resistor_y 6 50.59 0
set ends [list VCTL [expr {$zero_x + 0.175}] ZN [expr {$zero_x + 1.005}] SA [expr {$degen_x + 0.175}] SB [expr {$degen_x + 4.325}]]
# The drops stay 1.34 um clear of the plate, as the MiM rules ask of unrelated metal3.
set drop_y [expr {$cz_y - 1.6}]
foreach {net x} $ends {
    res_end $x $resistor_low
    rect m1 [expr {$x - 0.145}] [expr {$drop_y - 0.16}] [expr {$x + 0.145}] $resistor_low
    via13 $x $drop_y
    set ty [dict get $track bottom $net]
    rect m3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $drop_y
    via23 $x $ty
    touch bottom $net $x
}

# hold resistor, GATE end on the GATE line
set hold_x [expr {$degen_x + 6 * 0.83 - 0.48 + 1.9}]
set hold_y [expr {$gate_y + 1.08 - 11.16}]
snake xrh $hold_x $hold_y 1 7 0
set hold_end [expr {$hold_y + 1.08}]
via12 [expr {$hold_x + 0.175}] $gate_y
via12 [expr {$hold_x + 0.175}] $hold_end
set hold_trunk [dict get $trunk_x HOLD]
rect m2 [expr {$hold_trunk - 0.2}] [expr {$hold_end - 0.16}] [expr {$hold_x + 0.305}] [expr {$hold_end + 0.16}]
via23 $hold_trunk $hold_end
trunk_touch HOLD $hold_end
set gate_trunk [dict get $trunk_x GATE]
rect m2 [expr {$gate_trunk - 0.2}] [expr {$gate_y - 0.16}] [expr {$filter_top_x + 0.13}] [expr {$gate_y + 0.16}]
via23 $gate_trunk $gate_y
trunk_touch GATE $gate_y

# ZN from the top plate to its trunk in metal4
set zn_trunk [dict get $trunk_x ZN]
set zn_y 64.0
via34 $zn_trunk $zn_y
rect m4 [expr {$zn_trunk - 0.21}] [expr {$zn_y - 0.3}] [expr {$cz_x + 1.5}] [expr {$zn_y + 0.3}]
trunk_touch ZN $zn_y

# bottom plate to the substrate strip
set vss_x [expr {$cz_right - 1.2}]
rect m3 [expr {$vss_x - 0.3}] 0.1 [expr {$vss_x + 0.3}] [expr {$cz_y + 1.0}]
via13 $vss_x 0.3
via13 [expr {$vss_x - 1.0}] 0.3
rect m3 [expr {$vss_x - 1.2}] 0.1 [expr {$vss_x + 0.3}] 0.5

# The pair's right tap reaches VSS through the plate drop, as the mirror's well lies between it
# and the substrate strip.
set right_tap_x [expr {$pair_right + 0.3}]
via12 $right_tap_x 13.0
rect m2 [expr {$right_tap_x - 0.13}] 12.84 $vss_x 13.16
via23 $vss_x 13.0

# tracks, each from its first stub to its last or to its trunk
dict for {key xs} $touches {
    lassign [split $key ,] channel net
    set y [dict get $track $channel $net]
    if {[dict exists $trunk_x $net]} {
        lappend xs [dict get $trunk_x $net]
        via23 [dict get $trunk_x $net] $y
        trunk_touch $net $y
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$x0 - 0.13}] [expr {$y - 0.16}] [expr {$x1 + 0.13}] [expr {$y + 0.16}]
}
dict for {net ys} $trunk_y {
    set x [dict get $trunk_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in {VBIAS VCTL RST ITAIL}} {
        pin $net m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    } else {
        rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    }
}

# ports without a trunk of their own
pin GATE m2 [expr {$assist_right - 1.0}] [expr {$gate_y - 0.16}] [expr {$filter_top_x + 0.13}] [expr {$gate_y + 0.16}]
pin VDD m1 0.55 [expr {$reset_mirror_y + 2.0}] 1.05 [expr {$reset_mirror_top - 2.0}]
pin VSS m1 [expr {$left + 1.0}] 0.05 [expr {$right - 1.0}] 0.55
pin VREF m3 30.0 76.0 31.0 77.0

end_block mean_loop
