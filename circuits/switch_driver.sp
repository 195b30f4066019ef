* switch pair driver with a high crossing point
.subckt switch_driver IN INB SW SWB VSWH VSS scale=1

* The output stage runs from VSWH, so an on switch is saturated. The load is the switch gates
* (about 10 fF for each scale unit) plus about 5 fF of route that does not scale. Sizes that follow
* scale + 1 gave the least skew between bits, because the latch lags with the driver's input.
.param size={(scale+1)/1.333}

* Cross-coupled NAND pair. SW rises as soon as INB falls, but it can only fall once SWB has
* risen, so the outputs cross high (about 0.9 VSWH) and the sink always has a path. The pull-ups
* see IN and INB at VDD against their VSWH source, so they turn off hard.
xswpa SW INB VSWH VSWH sky130_fd_pr__pfet_01v8_lvt w={2.4*size} l=0.35 ad={0.696*size} as={0.696*size} pd={2*(2.4*size+0.29)} ps={2*(2.4*size+0.29)}   $ lvt for drive from a 1.2 V VSWH, 10-90 rise about 120 ps at ss
xswpf SW SWB VSWH VSWH sky130_fd_pr__pfet_01v8 w={0.42*size} l=0.15 ad={0.1218*size} as={0.1218*size} pd={2*(0.42*size+0.29)} ps={2*(0.42*size+0.29)}   $ minimum, holds SW up until SWB is high
xswnf SW SWB sw_stack VSS sky130_fd_pr__nfet_01v8_lvt w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ weak stack, lvt upper device so the fall starts earlier, Q to SW 0.20 ns at ss
xswni sw_stack INB VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ as the upper stack device
xsbpa SWB IN VSWH VSWH sky130_fd_pr__pfet_01v8_lvt w={2.4*size} l=0.35 ad={0.696*size} as={0.696*size} pd={2*(2.4*size+0.29)} ps={2*(2.4*size+0.29)}   $ as the SW gate
xsbpf SWB SW VSWH VSWH sky130_fd_pr__pfet_01v8 w={0.42*size} l=0.15 ad={0.1218*size} as={0.1218*size} pd={2*(0.42*size+0.29)} ps={2*(0.42*size+0.29)}   $ as the SW gate
xsbnf SWB SW swb_stack VSS sky130_fd_pr__nfet_01v8_lvt w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ as the SW gate
xsbni swb_stack IN VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ as the SW gate
csws sw_stack VSS 0.5f    $ wire estimate
cswbs swb_stack VSS 0.5f  $ wire estimate

.ends
