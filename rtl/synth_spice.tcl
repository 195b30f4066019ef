# nampulse_sequencer on sky130_fd_sc_hd, as a SPICE subcircuit for the transistor benches
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice [file normalize $kit/spice/sky130_fd_sc_hd.spice]
foreach path [list $liberty $cell_spice] {
    if {![file isfile $path]} {
        error "$path is missing"
    }
}
set out build/sequencer
file mkdir $out

# synthesis and mapping
read_slang rtl/nampulse_sequencer.sv --top nampulse_sequencer
synth -top nampulse_sequencer -flatten
# The flow keeps the set flip-flops out (flow/config.mk), and so does this netlist.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__dfstp_* -dont_use sky130_fd_sc_hd__dfsbp_* -dont_use sky130_fd_sc_hd__dfbb*
opt

# The lpflow cells are the kit's power-gating set, some with a second supply (KAPWR), and
# are kept out of the logic.
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
set statistics [tee -q -s result.string -o $out/stat.txt stat -liberty $liberty]

# connectivity against the Liberty cells
design -save mapped
read_liberty -lib $liberty
check -assert
design -load mapped

# The mapped cells carry no power pins, and write_spice orders an instance's nodes by the
# ports of its cell's module. So every cell used gets a module here with the ports of the
# kit's .subckt line in that order. The modules stay empty and non-blackbox until the
# supplies are connected, because add skips instances of blackboxes.
set handle [open $cell_spice]
set kit_text [read $handle]
close $handle
set stubs {}
foreach type [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $statistics]] {
    if {![regexp -line "^\\.subckt $type (\[^\n\]*)$" $kit_text -> ports]} {
        error "$type has no .subckt in $cell_spice"
    }
    set declarations {}
    foreach port $ports {
        if {$port in {VGND VNB VPB VPWR}} {
            lappend declarations "  input $port;"
        } else {
            lappend declarations "  inout $port;"
        }
    }
    append stubs "module $type ([join $ports {, }]);\n[join $declarations \n]\nendmodule\n"
}
set handle [open $out/cells.v w]
puts -nonewline $handle $stubs
close $handle
read_verilog -noblackbox $out/cells.v

# supplies, then the subcircuit
foreach supply {VGND VNB VPB VPWR} {
    add -global_input $supply 1
}
setattr -mod -set blackbox 1 sky130_fd_sc_hd__*
setattr -mod -unset top nampulse_sequencer
write_spice -neg VGND -pos VPWR $out/netlist.sp

set handle [open $out/netlist.sp]
set netlist [read $handle]
close $handle

# The benches instantiate the subcircuit by position.
set header ".SUBCKT nampulse_sequencer reset clock code_in_0_ code_in_1_ code_in_2_ code_valid\
 code_ready code_0_ code_1_ code_2_ pump_reset VGND VNB VPB VPWR"
if {![regexp -line "^\\.SUBCKT nampulse_sequencer .*$" $netlist written] || $written ne $header} {
    error "write_spice gave the header '$written', the benches expect '$header'"
}

# Only a tie cell may leave a pin open (the unused one of HI and LO).
foreach line [split $netlist \n] {
    if {[regexp {^[VRE]} $line]} {
        error "$out/netlist.sp holds a jumper: $line"
    }
    if {[regexp {_NC\d} $line] && ![regexp {sky130_fd_sc_hd__conb_1$} $line]} {
        error "$out/netlist.sp leaves a pin open: $line"
    }
}

# the kit cells, then the subcircuit
set handle [open $out/nampulse_sequencer.sp w]
puts $handle "* nampulse_sequencer on sky130_fd_sc_hd, written by rtl/synth_spice.tcl"
puts $handle ".include $cell_spice"
puts -nonewline $handle $netlist
close $handle
