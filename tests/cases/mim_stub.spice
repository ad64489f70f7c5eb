* MIM unit of 1 fF/um2, in place of the kit's model
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 c={w*l*1e-15}
.ends sky130_fd_pr__cap_mim_m3_1
