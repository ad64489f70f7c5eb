* core with one C1 p unit wired to b2p
.subckt booster in out vss
XC1 bt bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R1 bb in 1k
R2 out bt 1k
.ends booster

.subckt kavos_core inp inn outp outn vss
* C1 p, one unit drawn bottom plate first
XC1P0 outp b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1P1 b2p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* C2 p, one unit on a resistance-extracted piece of t2p
XC2P0 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=20 l=10
XC2P1 t2p__1 b2p sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
Rw0 t2p t2p__1 0.5
* CX p, one unit doubled by m
XCXP0 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XCXP1 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=20 l=10
XC1N0 outn b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=5
XC1N1 outn b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=5
XC1N2 outn b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=5
XC2N0 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN0 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=25 l=10
* output trims
XCOP outp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCON outn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* booster whose capacitor joins no plate
XSSP t2p b1p vss booster
* wiring between plates, which is no unit
Cw0 outp b2p 0.1f
Cw1 b1n xnn 0.2f
.ends kavos_core
