# bias_mirror layout from the sky130 device generators, written to build/layout/bias_mirror.gds

# unit cells, the same as pump_core draws them
set sink_w 20
set sink_l 2
set casc_w 10
set casc_nf 2
set casc_l 0.5
set source_w 80
set source_nf 2
set source_l 0.5
set source_casc_w 20
set source_casc_nf 2
set source_casc_l 0.5

# unit cells by device from the left, x for a dummy
set sink_row {x n0 n1 n2 n2 met bleed x}
set casc_row {x n0 n1 n2 n2 x}
set source_row {x p1 p4 p3 p3 p6 x}
set source_casc_row {x p1 p4 p3 p3 x}

# cascode drains and their metal2 tracks, offset from the cascode centre
set casc_drain {n0 IREF n1 VBP n2 VBPC}
set casc_track {IREF -1.65 VBP 0.15 VBPC 2.0}
set source_drain {p1 VBP p4 VREF p3 VBNC}
set source_track {VBNC -2.5 VREF 0.0 VBP 2.5}

source layout/draw.tcl

# a via at a terminal and metal2 across to a metal3 trunk
proc link {x y to} {
    via12 $x $y
    horizontal $y $x $to
    via23 $to $y
}
proc horizontal {y x0 x1} { rect m2 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.15}] }
proc vertical {x y0 y1} { rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}] }

# A tap column that abuts a tap strip stops its li short of the strip's, so the joint is bridged.
proc joint {x y} {
    rect li [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
}

begin_block bias_mirror

set pitch 4.0
set col0 5.0
set casc_wf [expr {$casc_w / $casc_nf}]
set main_wf [expr {$source_w / $source_nf}]
set source_wf [expr {$source_casc_w / $source_casc_nf}]
set sink_sx [stripe $sink_l 1 1]
set casc_sx [stripe $casc_l $casc_nf $casc_nf]
set src_sx [stripe $source_l $source_nf $source_nf]
set srcc_sx [stripe $source_casc_l $source_casc_nf $source_casc_nf]
set track_start {}

# NMOS row, sinks under their cascodes
set my [expr {1.4 + $sink_w / 2.0}]
set cy [expr {2.7 + $sink_w + $casc_wf / 2.0}]
set nrow_top [expr {$sink_w + $casc_wf + 3.55}]
set array_right [expr {$col0 + ([llength $sink_row] - 1) * $pitch + 1.6}]
set etail_y 16.0
set vswh_y 6.0
for {set col 0} {$col < [llength $sink_row]} {incr col} {
    set cx [expr {$col0 + $col * $pitch}]
    set unit [lindex $sink_row $col]
    device sink_$col sky130_fd_pr__nfet_01v8 $cx $my w $sink_w l $sink_l nf 1 guard 0
    if {$unit eq "x"} {
        # dummy: every terminal on one sheet of metal1, down into the substrate tap
        set half [expr {$sink_sx + 0.115}]
        rect m1 [expr {$cx - $half}] 0.3 [expr {$cx + $half}] [expr {$my + $sink_w / 2.0 + 0.39}]
        continue
    }
    via12 [expr {$cx - $sink_sx}] $my
    switch $unit {
        met { via12 [expr {$cx + $sink_sx}] $etail_y }
        bleed { via12 [expr {$cx + $sink_sx}] $vswh_y }
        default { via12 [expr {$cx + $sink_sx}] [expr {$my + $sink_w / 2.0 - 0.3}] }
    }
}
for {set col 0} {$col < [llength $casc_row]} {incr col} {
    set cx [expr {$col0 + $col * $pitch}]
    set unit [lindex $casc_row $col]
    device casc_$col sky130_fd_pr__nfet_01v8 $cx $cy w $casc_wf l $casc_l nf $casc_nf guard 0
    if {$unit eq "x"} {
        set half [expr {$casc_sx + 0.115}]
        rect m1 [expr {$cx - $half}] [expr {$cy - $casc_wf / 2.0 - 0.39}] [expr {$cx + $half}] [expr {$nrow_top + 0.15}]
        continue
    }
    set top [expr {$my + $sink_w / 2.0 - 0.3}]
    set bottom [expr {$cy - $casc_wf / 2.0 + 0.3}]
    via12 [expr {$cx - $casc_sx}] $bottom
    via12 [expr {$cx + $casc_sx}] $bottom
    rect m2 [expr {$cx - $casc_sx - 0.13}] [expr {$bottom - 0.16}] [expr {$cx + $casc_sx + 0.13}] [expr {$bottom + 0.16}]
    rect m2 [expr {$cx + $casc_sx - 0.13}] [expr {$top - 0.16}] [expr {$cx + $sink_sx + 0.13}] [expr {$bottom + 0.16}]
    set net [dict get $casc_drain $unit]
    via12 $cx [expr {$cy + [dict get $casc_track $net]}]
    if {![dict exists $track_start nmos $net]} { dict set track_start nmos $net [expr {$cx - 0.3}] }
}

# the two unit pairs of xn2 and xnc2 share their middle node
set bottom [expr {$cy - $casc_wf / 2.0 + 0.3}]
rect m2 [expr {$col0 + 3 * $pitch - $casc_sx - 0.13}] [expr {$bottom - 0.16}] [expr {$col0 + 4 * $pitch + $casc_sx + 0.13}] [expr {$bottom + 0.16}]

# gate bars, VBN below the sinks and VBNC above the cascodes
set bar [expr {$my - $sink_w / 2.0}]
set vbn_x [expr {$col0 + 6 * $pitch + 1.9}]
set vbn_y [expr {$bar - 0.355}]
rect m1 [expr {$col0 + $pitch - [pad_edge $sink_l 1]}] [expr {$bar - 0.55}] [expr {$vbn_x + 0.13}] [expr {$bar - 0.16}]
via12 $vbn_x $vbn_y
set bar [expr {$cy + $casc_wf / 2.0}]
set vbnc_x [expr {$col0 + 4 * $pitch + 1.9}]
set vbnc_y [expr {$bar + 0.35}]
rect m1 [expr {$col0 + $pitch - [pad_edge $casc_l $casc_nf]}] [expr {$bar + 0.16}] [expr {$vbnc_x + 0.3}] [expr {$bar + 0.55}]
via13 $vbnc_x $vbnc_y

# substrate taps, a ring around the lower half, and the VSS line through the sources
set vss_x 1.5
set right_edge 87.1
tap p 1.0 0 $right_edge 0.6
tap p 1.0 $nrow_top 59.0 [expr {$nrow_top + 0.6}]
tap p 58.4 0.6 59.0 $nrow_top
joint 58.7 0.6
joint 58.7 $nrow_top
rect m2 1.0 [expr {$my - 0.2}] $array_right [expr {$my + 0.2}]
pin VSS m3 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] [expr {$nrow_top + 0.6}]
via23 $vss_x $my
via13 $vss_x 0.3
via13 $vss_x [expr {$nrow_top + 0.3}]

# PMOS row, sources over their cascodes
set source_base [expr {$nrow_top + 2.3}]
set cyp [expr {$source_base + 1.4 + $source_wf / 2.0}]
set mpy [expr {$source_base + 2.7 + $source_wf + $main_wf / 2.0}]
set main_low [expr {$mpy - $main_wf / 2.0}]
set main_top [expr {$mpy + $main_wf / 2.0}]
set ntap_y [expr {$main_top + 0.85}]
set ntap_low [expr {$cyp - $source_wf / 2.0 - 1.35}]
for {set col 0} {$col < [llength $source_row]} {incr col} {
    set cx [expr {$col0 + $col * $pitch}]
    set unit [lindex $source_row $col]
    set nf $source_nf
    device source_$col sky130_fd_pr__pfet_01v8 $cx $mpy w $main_wf l $source_l nf $nf guard 0
    if {$unit eq "x"} {
        set half [expr {$src_sx + 0.115}]
        set low [expr {$col == 0 ? $cyp - $source_wf / 2.0 - 0.39 : $main_low - 0.39}]
        rect m1 [expr {$cx - $half}] $low [expr {$cx + $half}] [expr {$main_top + 0.39}]
        via12 $cx $mpy
        continue
    }

    # even stripes on VDD, odd ones down to the cascode
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + [stripe $source_l $nf $j]}]
        via12 $x [expr {$j % 2 ? $main_low + 0.3 : $mpy}]
    }
}
for {set col 0} {$col < [llength $source_casc_row]} {incr col} {
    set cx [expr {$col0 + $col * $pitch}]
    set unit [lindex $source_casc_row $col]
    device source_casc_$col sky130_fd_pr__pfet_01v8 $cx $cyp w $source_wf l $source_casc_l nf $source_casc_nf guard 0
    if {$unit eq "x"} {
        # the right dummy goes down into the well tap, because the tracks take the metal2 over it
        if {$col > 0} {
            set half [expr {$srcc_sx + 0.115}]
            rect m1 [expr {$cx - $half}] [expr {$ntap_low + 0.1}] [expr {$cx + $half}] [expr {$cyp + $source_wf / 2.0 + 0.39}]
        }
        continue
    }
    set top [expr {$cyp + $source_wf / 2.0 - 0.3}]
    set bottom [expr {$main_low + 0.3}]
    via12 [expr {$cx - $srcc_sx}] $top
    via12 [expr {$cx + $srcc_sx}] $top
    rect m2 [expr {$cx - $srcc_sx - 0.13}] [expr {$top - 0.16}] [expr {$cx + $srcc_sx + 0.13}] [expr {$top + 0.16}]
    rect m2 [expr {$cx - 0.13}] [expr {$top - 0.16}] [expr {$cx + $srcc_sx + 0.13}] [expr {$bottom + 0.16}]
    set net [dict get $source_drain $unit]
    via12 $cx [expr {$cyp + [dict get $source_track $net]}]
    if {![dict exists $track_start pmos $net]} { dict set track_start pmos $net [expr {$cx - 0.3}] }
}

# xp3 and xpc3 share their middle node too
set top [expr {$cyp + $source_wf / 2.0 - 0.3}]
rect m2 [expr {$col0 + 3 * $pitch - $srcc_sx - 0.13}] [expr {$top - 0.16}] [expr {$col0 + 4 * $pitch + $srcc_sx + 0.13}] [expr {$top + 0.16}]

# gate bars, VBPC under the cascodes and VBP over the sources
set bar [expr {$cyp - $source_wf / 2.0}]
set vbpc_y [expr {$bar - 0.355}]
rect m1 [expr {$col0 + $pitch - [pad_edge $source_casc_l $source_casc_nf]}] [expr {$bar - 0.55}] [expr {$col0 + 4 * $pitch + [pad_edge $source_casc_l $source_casc_nf]}] [expr {$bar - 0.16}]
set bar [expr {$main_top + 0.16}]
set vbp_y [expr {$bar + 0.19}]
rect m1 [expr {$col0 + $pitch - [pad_edge $source_l $source_nf]}] $bar [expr {$col0 + 5 * $pitch + [pad_edge $source_l $source_nf]}] [expr {$bar + 0.39}]

# well taps, with columns between the tall devices, and the VDD line through the sources
set well_right 58.0
tap n 1.0 $ntap_y [expr {$well_right - 0.4}] [expr {$ntap_y + 0.6}]
tap n 1.0 $ntap_low [expr {$well_right - 0.4}] [expr {$ntap_low + 0.6}]
foreach x {7 11 15 19 23 27 35.5 42.3 46.3} {
    set low [expr {$x > 40 ? $mpy - 6.0 : $main_low}]
    set high [expr {$x > 44 ? $mpy + 6.0 : $main_top - 0.2}]
    tap n [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    via12 $x $mpy
}
tap n 55.0 [expr {$ntap_low + 0.6}] 55.6 $ntap_y
joint 55.3 [expr {$ntap_low + 0.6}]
joint 55.3 $ntap_y
via12 55.3 $mpy
rect nwell 0.6 [expr {$ntap_low - 0.4}] $well_right [expr {$ntap_y + 1.0}]
rect m2 1.0 [expr {$mpy - 0.2}] 62.7 [expr {$mpy + 0.2}]
pin VDD m3 [expr {$vss_x - 0.5}] $ntap_low [expr {$vss_x + 0.5}] [expr {$ntap_y + 0.6}]
via13 $vss_x [expr {$ntap_low + 0.3}]
via13 $vss_x [expr {$ntap_y + 0.3}]
via23 $vss_x $mpy

# bias tracks from the rows to their trunks
dict for {net offset} $casc_track { dict set track_y nmos $net [expr {$cy + $offset}] }
dict for {net offset} $source_track { dict set track_y pmos $net [expr {$cyp + $offset}] }
set vbp_x 15.0
set vbpc_x 19.0
set vref_x 33.5
set vbpc_line [dict get $track_y nmos VBPC]
set iref_y [dict get $track_y nmos IREF]
set vref_line 29.95
horizontal $iref_y [dict get $track_start nmos IREF] 36.2
set y [dict get $track_y nmos VBP]
horizontal $y [dict get $track_start nmos VBP] $vbp_x
via23 $vbp_x $y
horizontal $vbpc_line [dict get $track_start nmos VBPC] 54.145
via23 $vbpc_x $vbpc_line
set y [dict get $track_y pmos VBP]
horizontal $y [expr {[dict get $track_start pmos VBP] + 0.13}] $vbp_x
via23 $vbp_x $y
via13 $vbp_x $vbp_y
horizontal $vbp_y $vbp_x 48.5
pin VBP m3 [expr {$vbp_x - 0.2}] [expr {$cy - 0.2}] [expr {$vbp_x + 0.2}] [expr {$vbp_y + 0.2}]
via13 $vbpc_x $vbpc_y
pin VBPC m3 [expr {$vbpc_x - 0.2}] [expr {$vbpc_line - 0.2}] [expr {$vbpc_x + 0.2}] [expr {$vbpc_y + 0.2}]
set y [dict get $track_y pmos VBNC]
horizontal $y [expr {[dict get $track_start pmos VBNC] + 0.13}] $vbnc_x
via23 $vbnc_x $y
pin VBNC m3 [expr {$vbnc_x - 0.2}] [expr {$vbnc_y - 0.2}] [expr {$vbnc_x + 0.2}] [expr {$y + 0.2}]
horizontal $vbnc_y $vbnc_x 55.855
set y [dict get $track_y pmos VREF]
horizontal $y [expr {[dict get $track_start pmos VREF] + 0.13}] $vref_x
via23 $vref_x $y
via23 $vref_x $vref_line
pin VREF m3 [expr {$vref_x - 0.2}] [expr {$vref_line - 0.2}] [expr {$vref_x + 0.2}] [expr {$y + 0.2}]
horizontal $vref_line $vref_x 60.895

# master strap, and the VBNC diode over its resistor
device xrn sky130_fd_pr__res_high_po_0p69 36.2 9.48 w 0.69 l 12.5 guard 0
device xrv sky130_fd_pr__res_high_po_1p41 36.2 21.85 w 1.41 l 1.41 guard 0
device xnd sky130_fd_pr__nfet_01v8 38.0 $my w 20 l 0.5 nf 1 guard 0
rect m1 35.905 0.3 36.495 2.4
rect m1 35.905 16.58 37.72 16.88
via12 36.2 $iref_y
pin IREF m2 34.8 [expr {$iref_y - 0.15}] 36.33 [expr {$iref_y + 0.15}]
set vbn_line 3.475
rect m2 [expr {$vbn_x - 0.13}] [expr {$vbn_y - 0.16}] [expr {$vbn_x + 0.13}] $vbn_line
horizontal $vbn_line $vbn_x 55.0
via23 36.2 $vbn_line
via13 36.2 20.15
pin VBN m3 36.0 [expr {$vbn_line - 0.2}] 36.4 20.35
rect m1 37.77 21.56 38.51 21.95
rect m1 38.28 21.3 38.51 21.95
via13 38.395 21.8
vertical 38.395 21.8 $vbnc_y
via23 38.395 $vbnc_y

# regulator pair over the unit sink xmet, gates from below
device xme1 sky130_fd_pr__nfet_01v8 40.5 $my w 20 l 0.5 nf 1 guard 0
device xme2 sky130_fd_pr__nfet_01v8 42.5 $my w 20 l 0.5 nf 1 guard 0
horizontal $etail_y [expr {$col0 + 5 * $pitch + $sink_sx}] 42.105
via12 40.105 $etail_y
via12 42.105 $etail_y
via13 40.895 20.5
via13 42.895 20.5
via12 40.5 1.125
rect m2 39.05 0.965 40.63 1.285
via23 39.25 1.125
via12 42.5 1.125
pin VSENSE m2 42.37 0.965 44.4 1.285

# switch replica, swref in metal4 from xp6's drain
set swref_x [expr {$col0 + 5 * $pitch}]
set swref_y [expr {$main_low + 0.3}]
via23 $swref_x $swref_y
via34 $swref_x $swref_y
rect m3 [expr {$swref_x - 0.25}] [expr {$swref_y - 0.25}] [expr {$swref_x + 0.25}] [expr {$swref_y + 0.25}]
rect m4 [expr {$swref_x - 0.21}] [expr {$swref_y - 0.21}] 46.41 [expr {$swref_y + 0.21}]
via34 39.25 $swref_y
vertical 39.25 1.125 $swref_y
device xswrep sky130_fd_pr__nfet_01v8_lvt 46.0 14.0 w 1.5 l 0.3 nf 1 guard 0
rect m1 45.855 14.91 46.41 15.26
rect m1 46.18 14.6 46.41 15.26
rect m1 45.855 12.74 46.145 13.09
via13 46.2 15.1
via34 46.2 15.1
rect m3 45.95 14.85 46.45 15.35
rect m4 45.99 14.89 46.41 $swref_y
rect m4 45.99 18.19 52.5 18.61
via12 45.705 13.5
horizontal 13.5 45.705 62.5
rect m2 62.37 13.35 62.63 40.44
via12 62.5 40.28

# VSWH from the bleed sink and the pass device to the capacitors' trunk
set vswh_x 75.8
horizontal $vswh_y [expr {$col0 + 6 * $pitch + $sink_sx}] $vswh_x
via23 $vswh_x $vswh_y
horizontal 76.0 41.29 $vswh_x
via23 $vswh_x 76.0
via12 41.29 76.0
pin VSWH m3 [expr {$vswh_x - 0.2}] [expr {$vswh_y - 0.2}] [expr {$vswh_x + 0.2}] 76.2

# regulator loads, one row in the well over the pair
set load_y 37.0
device xmd1 sky130_fd_pr__pfet_01v8_lvt 40.5 $load_y w 4 l 0.5 nf 1 guard 0
device xmd2 sky130_fd_pr__pfet_01v8_lvt 42.5 $load_y w 4 l 0.5 nf 1 guard 0
device xmx1 sky130_fd_pr__pfet_01v8_lvt 44.5 $load_y w 2 l 0.5 nf 1 guard 0
device xmx2 sky130_fd_pr__pfet_01v8_lvt 46.5 $load_y w 2 l 0.5 nf 1 guard 0
foreach x {40.5 42.5 44.5 46.5} {
    via12 [expr {$x - 0.395}] 36.3
    via13 [expr {$x + 0.395}] 37.7
}
horizontal 36.3 39.85 46.105
rect m2 39.72 31.2 39.98 36.3
via12 39.85 [expr {$ntap_low + 0.3}]
foreach x {40.5 42.5} {
    rect m1 [expr {$x - 0.23}] 39.205 [expr {$x + 0.51}] 39.55
    rect m1 [expr {$x + 0.28}] 38.9 [expr {$x + 0.51}] 39.55
}
rect m1 44.27 38.205 44.73 40.16
via12 44.5 40.0
rect m1 46.27 38.205 46.73 40.86
via12 46.5 40.7
horizontal 40.0 42.895 46.895
horizontal 40.7 40.895 46.5
vertical 40.895 20.5 59.23
vertical 42.895 20.5 40.0
vertical 44.895 37.7 40.7
vertical 46.895 37.7 40.0
via23 40.895 40.7
via23 42.895 40.0
via23 44.895 40.7
via23 46.895 40.0

# VBPC diode, pass device, detector and tail, tops in line with the sources
device xpd sky130_fd_pr__pfet_01v8 37.0 [expr {$main_top - 20.0}] w 40 l 0.5 nf 1 guard 0
device xmpass sky130_fd_pr__pfet_01v8_lvt 40.895 [expr {$main_top - 12.0}] w 24 l 0.5 nf 1 guard 0
device xdetect_up sky130_fd_pr__pfet_01v8 44.0 [expr {$main_top - 16.0}] w 32 l 1 nf 1 guard 0
device xp5 sky130_fd_pr__pfet_01v8 48.5 $mpy w 8 l 0.5 nf 1 guard 0
device xpc5 sky130_fd_pr__pfet_01v8 48.5 56.5 w 2 l 0.5 nf 1 guard 0
rect m1 36.77 [expr {$main_low - 0.6}] 37.51 [expr {$main_low - 0.205}]
rect m1 37.28 [expr {$main_low - 0.6}] 37.51 [expr {$main_low + 0.15}]
via13 37.395 [expr {$main_low + 0.65}]
vertical 37.395 $vbpc_line [expr {$main_low + 0.65}]
via23 37.395 $vbpc_line
via12 36.605 80.0
horizontal 80.0 36.605 62.5
via12 62.5 80.0
via12 40.5 $mpy
via13 40.895 [expr {$main_top - 24.32}]
via12 43.355 $mpy
via12 44.0 $vbp_y
via12 48.105 $mpy
via13 48.5 [expr {$mpy + 4.32}]
vertical 48.5 [expr {$mpy + 4.32}] $vbp_y
via23 48.5 $vbp_y
via12 48.895 59.85
via12 48.895 57.2
rect m2 48.765 57.04 49.025 60.01
via12 48.105 56.5
pin ITAIL m2 46.9 56.35 48.235 56.65
via13 48.5 55.18
vertical 48.5 $vbpc_line 55.18
via23 48.5 $vbpc_line

# start-up, detect and kick trunks with the NMOS beside the capacitors
set detect_x 49.3
set kick_x 50.1
device xdetect_down sky130_fd_pr__nfet_01v8 55.0 4.0 w 0.5 l 4 nf 1 guard 0
device xkick_down sky130_fd_pr__nfet_01v8 53.5 8.0 w 0.42 l 1 nf 1 guard 0
device xpull sky130_fd_pr__nfet_01v8 53.5 25.0 w 2 l 1 nf 1 guard 0
device xinject sky130_fd_pr__nfet_01v8 56.5 23.0 w 4 l 1 nf 1 guard 0
device xkick_up sky130_fd_pr__pfet_01v8 53.5 47.0 w 0.42 l 1 nf 1 guard 0
via12 55.0 $vbn_line
rect m1 57.03 3.85 58.5 4.15
rect m1 54.03 7.85 58.5 8.15
rect m1 54.03 46.85 55.1 47.15
link 52.855 4.0 $detect_x
link 53.5 7.4 $detect_x
link 53.5 47.53 $detect_x
link 44.645 52.0 $detect_x
rect m1 52.3 7.79 52.97 8.21
link 52.5 8.0 $kick_x
link 56.5 20.725 $kick_x
link 53.5 23.725 $kick_x
link 52.855 47.0 $kick_x
vertical $detect_x 4.0 52.0
vertical $kick_x 8.0 47.0
via13 52.855 24.5
vertical 52.855 24.5 [expr {$nrow_top + 0.3}]
via13 52.855 [expr {$nrow_top + 0.3}]
via13 54.145 25.5
vertical 54.145 25.5 $vbpc_line
via23 54.145 $vbpc_line
via13 55.855 24.5
vertical 55.855 24.5 $vbnc_y
via23 55.855 $vbnc_y
via13 57.145 24.5
vertical 57.145 24.5 [expr {$ntap_low + 0.3}]
via13 57.145 [expr {$ntap_low + 0.3}]

# start-up and reference capacitors, bottom plates to the tap on the right
device xdetect_cap sky130_fd_pr__cap_mim_m3_1 55.0 11.5 w 5 l 5
device xcswref sky130_fd_pr__cap_mim_m3_1 55.0 18.4 w 5 l 5
via34 $detect_x 11.5
rect m4 [expr {$detect_x - 0.21}] 11.29 52.5 11.71
foreach y {11.5 18.4} {
    rect m3 58.0 [expr {$y - 1.0}] 58.9 [expr {$y + 1.0}]
    via13 58.7 $y
}

# trim replica under its degeneration, and the two long resistors
device xnref sky130_fd_pr__nfet_01v8_lvt 60.5 22.0 w 40 l 0.5 nf 1 guard 0
device xrr sky130_fd_pr__res_high_po_0p69 60.5 59.58 w 0.69 l 27 guard 0
device xrsw sky130_fd_pr__res_high_po_0p69 62.5 21.28 w 0.69 l 36 guard 0
device xrp sky130_fd_pr__res_high_po_0p69 62.5 75.25 w 0.69 l 7.5 guard 0
via12 60.895 $vref_line
rect m1 60.27 42.16 61.01 42.55
rect m1 60.78 41.7 61.01 42.55
via12 60.105 41.0
rect m2 59.975 40.84 60.63 45.24
via12 60.5 45.08
via13 60.5 74.08
vertical 60.5 0.3 74.08
via13 60.5 0.3
rect m1 62.205 0.3 62.795 2.4
rect m2 62.37 63.55 62.63 70.66
via12 62.5 70.5

# VSWH capacitors stacked with their gate pads joined, taps on both sides
set cap_ys {11.5 33.0 54.5 76.0}
tap p 64.5 0.6 65.1 86.5
tap p 86.5 0.6 87.1 86.5
joint 64.8 0.6
joint 86.8 0.6
foreach y $cap_ys index {0 1 2 3} {
    device xcsw$index sky130_fd_pr__nfet_01v8 $vswh_x $y w 20 l 20 nf 1 guard 0
    rect m1 64.55 [expr {$y - 9.9}] [expr {$vswh_x - 10.03}] [expr {$y + 9.9}]
    rect m1 [expr {$vswh_x + 10.03}] [expr {$y - 9.9}] 87.05 [expr {$y + 9.9}]
}
foreach low [lrange $cap_ys 0 end-1] high [lrange $cap_ys 1 end] {
    rect m1 [expr {$vswh_x - 9.8}] [expr {$low + 10.16}] [expr {$vswh_x + 9.8}] [expr {$high - 10.16}]
    via13 $vswh_x [expr {($low + $high) / 2.0}]
}
vertical $vswh_x $vswh_y 76.0

end_block bias_mirror
