# nampulse_sequencer on sky130_fd_sc_hd, as a gate-level netlist for the start-up bench
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file isfile $liberty]} {
    error "$liberty is missing"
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
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
tee -q -o $out/stat.txt stat -liberty $liberty

# connectivity against the Liberty cells
design -save mapped
read_liberty -lib $liberty
check -assert
design -load mapped

write_verilog -noattr -noexpr $out/nampulse_sequencer_cells.v
