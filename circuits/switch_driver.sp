* switch pair driver with a high crossing point
.subckt switch_driver IN INB SW SWB VDD VSS scale=1

* The load is the switch gate (scale um wide) plus about 5 fF of route that does not scale,
* so the devices follow scale+5 rather than scale to keep the three bits in step.
.param size={(scale+5)/6}

* Cross-coupled NAND pair. SW rises as soon as INB falls, but it can only fall once SWB has
* risen, so the outputs cross high (about 0.85 VDD) and the sink always has a path.
xswpa SW INB VDD VDD sky130_fd_pr__pfet_01v8 w={1.2*size} l=0.15 ad={0.348*size} as={0.348*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}   $ 10-90 rise about 100 ps at tt, 140 ps at ss
xswpf SW SWB VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*size} l=0.15 ad={0.1218*size} as={0.1218*size} pd={2*(0.42*size+0.29)} ps={2*(0.42*size+0.29)}   $ minimum, holds SW up until SWB is high
xswnf SW SWB sw_stack VSS sky130_fd_pr__nfet_01v8_lvt w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ weak stack, lvt upper device so the fall starts earlier, Q to SW 0.20 ns at ss
xswni sw_stack INB VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ as the upper stack device
xsbpa SWB IN VDD VDD sky130_fd_pr__pfet_01v8 w={1.2*size} l=0.15 ad={0.348*size} as={0.348*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}   $ as the SW gate
xsbpf SWB SW VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*size} l=0.15 ad={0.1218*size} as={0.1218*size} pd={2*(0.42*size+0.29)} ps={2*(0.42*size+0.29)}   $ as the SW gate
xsbnf SWB SW swb_stack VSS sky130_fd_pr__nfet_01v8_lvt w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ as the SW gate
xsbni swb_stack IN VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*size} l=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}   $ as the SW gate
csws sw_stack VSS 0.5f    $ wire estimate
cswbs swb_stack VSS 0.5f  $ wire estimate

.ends
