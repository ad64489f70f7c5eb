* Sampling and stacking core
.subckt kavos_core inp inn outp outn vcm vhalf trk trkb ref1 ref1b ref2 ref2b dpos dposb dneg dnegb ser serb vdd vss

* p side: shifts down on pos, up on neg
XS1P inp outp trk trkb vdd vss bootstrap_switch
XS2P inp t2p trk trkb vdd vss bootstrap_switch
XR1P vcm b1p ref1 ref1b vdd vss vcm_switch
XR2P vcm b2p ref2 ref2b vdd vss vcm_switch
* P1 43 ohm at ss_cold, recharges CX within track. With P0 it holds XN near VSS at the sample, where
* P0 spent 1.28 ns above 1.98 V of Vgs at ff_hot with P1 at 12 um.
XP1P xpp trk vhalf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* P0 22 ohm at ss_cold
XP0P xnp trk vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XDNVP vcm xpp dpos dposb vdd vss vcm_switch
* passes VCM - VFS/2, 0.5 V, from a rail-driven gate
XDNP xnp dpos b2p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XUPVP vcm xnp dneg dnegb vdd vss vcm_switch
* passes VCM + VFS/2, 1.3 V, from a rail-driven gate
XUPP xpp dnegb b2p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XSSP t2p b1p ser serb vdd vss bootstrap_switch

* n side: shifts down on neg, up on pos
XS1N inn outn trk trkb vdd vss bootstrap_switch
XS2N inn t2n trk trkb vdd vss bootstrap_switch
XR1N vcm b1n ref1 ref1b vdd vss vcm_switch
XR2N vcm b2n ref2 ref2b vdd vss vcm_switch
XP1N xpn trk vhalf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XP0N xnn trk vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XDNVN vcm xpn dneg dnegb vdd vss vcm_switch
XDNN xnn dneg b2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XUPVN vcm xnn dpos dposb vdd vss vcm_switch
XUPN xpn dposb b2n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XSSN t2n b1n ser serb vdd vss bootstrap_switch

* C1 4 pF, eight units, p side
XC1P0 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1P1 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1P2 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1P3 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1P4 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1P5 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1P6 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1P7 outp b1p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* C2 4 pF, eight units, p side
XC2P0 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2P1 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2P2 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2P3 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2P4 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2P5 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2P6 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2P7 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* CX 8 pF, sixteen units, p side
XCXP0 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP1 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP2 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP3 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP4 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP5 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP6 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP7 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP8 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP9 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP10 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP11 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP12 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP13 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP14 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXP15 xpp xnp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* C1 4 pF, eight units, n side
XC1N0 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1N1 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1N2 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1N3 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1N4 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1N5 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1N6 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1N7 outn b1n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* C2 4 pF, eight units, n side
XC2N0 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2N1 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2N2 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2N3 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2N4 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2N5 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2N6 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2N7 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* CX 8 pF, sixteen units, n side
XCXN0 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN1 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN2 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN3 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN4 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN5 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN6 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN7 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN8 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN9 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN10 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN11 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN12 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN13 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN14 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCXN15 xpn xnn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* output trim, 150 fF a side with both comparator inputs and the drawn wiring (about 85 fF extracted)
XCOP outp vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCON outn vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

.ends kavos_core
