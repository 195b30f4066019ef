# drawing helpers for the block layouts, all in um

drc off
snap internal

# a block is drawn into build/layout/NAME.mag and written to build/layout/NAME.gds
proc begin_block {name} {
    file mkdir build/layout
    cd build/layout
    cellname rename (UNNAMED) $name
}

proc end_block {name} {
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}

# Magic refines its internal grid when a generator needs it, so every conversion asks for the scale.
proc internal {value} { return [expr {int(round($value / [cif scale output]))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
}

proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via34 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via13 {x y} { via12 $x $y; via23 $x $y }

# Generators place a device with its box corner at the cursor, so we move it to be centred on x y.
# A generator refuses to drop a cell onto an equal copy, so each one starts at its own spot.
set staged 0
proc device {name kind x y args} {
    global staged
    incr staged
    box values [internal [expr {-500.0 - $staged * 100.0}]] 0 [internal [expr {-500.0 - $staged * 100.0}]] 0
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    set bb [box values]
    set llx [expr {[internal $x] - ([lindex $bb 2] - [lindex $bb 0]) / 2}]
    set lly [expr {[internal $y] - ([lindex $bb 3] - [lindex $bb 1]) / 2}]
    set scale [cif scale output]
    move to [expr {$llx * $scale}]um [expr {$lly * $scale}]um
    select clear
}

# stripe offset of source and drain j of a device with nf fingers
proc stripe {l nf j} { return [expr {($j - $nf / 2.0) * ($l + 0.29)}] }

# outer edge of the gate pads
proc pad_edge {l nf} { return [expr {($nf - 1) / 2.0 * ($l + 0.29) + max($l / 2.0 - 0.02, 0.145)}] }

# substrate or well tap strip, contacts along its longer side
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "p"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    if {$x1 - $x0 > $y1 - $y0} {
        rect li [expr {$x0 + 0.04}] [expr {$y0 + 0.12}] [expr {$x1 - 0.04}] [expr {$y1 - 0.12}]
        rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.12}] [expr {$x1 - 0.2}] [expr {$y1 - 0.12}]
        rect m1 [expr {$x0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x1 - 0.1}] [expr {$y1 - 0.05}]
    } else {
        rect li [expr {$x0 + 0.12}] [expr {$y0 + 0.04}] [expr {$x1 - 0.12}] [expr {$y1 - 0.04}]
        rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.2}] [expr {$x1 - 0.12}] [expr {$y1 - 0.2}]
        rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.1}] [expr {$x1 - 0.05}] [expr {$y1 - 0.1}]
    }
}
