* Bootstrapped sampling switch
.subckt bootstrap_switch in out on onb vdd vss

* main switch
XM1 out gate in vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ seven 5 um fingers: worst-corner SFDR 79.3 dB against 76.6 at 28 um and 73.6 at 42 um, and the previous decision's slope term 0.34 mV per V/ns at ss_cold against 1.34 at 28 um (extracted); out on the drains
* XM1 gate: 33 squares a 5 um finger at 48.2 ohm/sq, 1.6 kOhm, each fed at one end from a met1 strap;
* seven in parallel 230 ohm, about 77 ohm distributed (a third), plus 21 ohm of seven poly contacts

* boost capacitor, 1 pF
XC1 bt bb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ two 0.5 pF units, boosted Vgs about 0.93 vdd
XC2 bt bb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* recharge while off
XM2 bt gate vdd bt sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds bt near vdd while XM4 still drags it at turn-off, so bb sinks less
XM3 bb onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: at turn-off it fights XM5 and draws a level-dependent current from the input while S1 and S2 still conduct (HD3 -71.9 dBc at 3 um, -84.8 at 1 um, tt, extracted, with R1 and R2 setting the instant); Vgd 2.29 V at ff_hot

* connect boost capacitor while on
XM4 gate pg bt bt sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ charges the gate within 0.5 ns at ss; two 3 um fingers of 20 squares, 0.96 kOhm each, 160 ohm distributed
XM5 bb gate in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ moves bb to in at turn-on; 6 um for the wider XM1, whose gate draws more from bt while bb floats (XM7 Vgs 2.25 V at ff_hot at 4 um with 42 um)
XM6 pg gate bb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds pg at in, so XM4 sees vdd; takes over from the small XM7 once XM11 has lifted the gate
XM7 pg on bb vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ starts XM4 gently, so XM4 draws less from bt while bb floats (XM7 Vgs 2.16 V at ff_hot, 2.49 V at 2 um)
XM8 pg gate bt bt sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps XM4 off while the gate is low

* gate pull-down
XM9 gate vdd mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ cascode, keeps XM10 below vdd; 1.5 times XM10 so the gate follows mid down (Vds 2.28 V at ss_cold at 4 um)
XM10 mid onb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens in 0.3 ns at ss, outruns XM4

* gate lift at turn-on
* XM11 raises mid, and the gate through XM9, to about a threshold below vdd from the supply, so XM5 ties bb
* to the input before XM4 has drawn much from bt; bb then floats for a shorter time and sinks less.
XM11 vdd on mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts the wider XM1's gate as fast as 2 um lifted the 28 um one; its gate, drain and source never part by more than vdd

.ends bootstrap_switch
