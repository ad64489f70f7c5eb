kavos core: gain of each sign half of the core alone, two DC inputs a half
* Four copies of the core, each with its own phase buffers, inputs through 50 ohm and two idle comparators:
* vd = +0.1 and +0.3 V shift down on dpos, vd = -0.1 and -0.3 V shift up on dneg.
* gain = slope of the held residue v(outp) - v(outn) against vd, once for each half.
.include spice/kavos_core.spice
.include spice/strongarm.spice

* defaults for running by hand; signoff sets the corner's
.param vdd = 1.8 vcm = 0.9 vhalf = 0.4

* supply ramps from 0 V, so the operating point is the unpowered state
Vsupply vdd 0 PWL(0 0 2n {vdd})
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 10
Vhalf vhalf_source 0 {vhalf}
Rhalf vhalf_source vhalf 10

* phases of one conversion after 20 ns with every switch open, so the boost capacitors charge first:
* track 20 to 40 ns, R2 opens at 46, the shift at 47, R1 opens at 52, the series switch closes at 53
.subckt phases vdd trk trkb ref1 ref1b ref2 ref2b shift shiftb ser serb
Vtrk trk_source 0 PWL(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
Vtrkb trkb_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
Vref1 ref1_source 0 PWL(0 0 20n 0 20.1n {vdd} 52n {vdd} 52.1n 0)
Vref1b ref1b_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 52n 0 52.1n {vdd})
Vref2 ref2_source 0 PWL(0 0 20n 0 20.1n {vdd} 46n {vdd} 46.1n 0)
Vref2b ref2b_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 46n 0 46.1n {vdd})
Vshift shift_source 0 PWL(0 0 47n 0 47.1n {vdd})
Vshiftb shiftb_source 0 PWL(0 {vdd} 47n {vdd} 47.1n 0)
Vser ser_source 0 PWL(0 0 53n 0 53.1n {vdd})
Vserb serb_source 0 PWL(0 {vdd} 53n {vdd} 53.1n 0)
Xbtrk trk_source 0 0 vdd vdd trk sky130_fd_sc_hd__buf_8
Xbtrkb trkb_source 0 0 vdd vdd trkb sky130_fd_sc_hd__buf_4
Xbref1 ref1_source 0 0 vdd vdd ref1 sky130_fd_sc_hd__buf_2
Xbref1b ref1b_source 0 0 vdd vdd ref1b sky130_fd_sc_hd__buf_2
Xbref2 ref2_source 0 0 vdd vdd ref2 sky130_fd_sc_hd__buf_2
Xbref2b ref2b_source 0 0 vdd vdd ref2b sky130_fd_sc_hd__buf_2
Xbshift shift_source 0 0 vdd vdd shift sky130_fd_sc_hd__buf_4
Xbshiftb shiftb_source 0 0 vdd vdd shiftb sky130_fd_sc_hd__buf_4
Xbser ser_source 0 0 vdd vdd ser sky130_fd_sc_hd__buf_2
Xbserb serb_source 0 0 vdd vdd serb sky130_fd_sc_hd__buf_2
.ends phases

* a positive input: the shift down on dpos
.subckt pos vdd vcm vhalf outp outn vd=0.1
Xph vdd trk trkb ref1 ref1b ref2 ref2b shift shiftb ser serb phases
Vsp src_p 0 {vcm + vd / 2}
Vsn src_n 0 {vcm - vd / 2}
Rsp src_p inp 50
Rsn src_n inn 50
Xcore inp inn outp outn vcm vhalf trk trkb ref1 ref1b ref2 ref2b shift shiftb 0 vdd ser serb vdd 0 kavos_core
Xl1 outp outn 0 l1q l1qb vdd 0 strongarm
Xl2 outp outn 0 l2q l2qb vdd 0 strongarm
.ends pos

* a negative input: the shift up on dneg
.subckt neg vdd vcm vhalf outp outn vd=-0.1
Xph vdd trk trkb ref1 ref1b ref2 ref2b shift shiftb ser serb phases
Vsp src_p 0 {vcm + vd / 2}
Vsn src_n 0 {vcm - vd / 2}
Rsp src_p inp 50
Rsn src_n inn 50
Xcore inp inn outp outn vcm vhalf trk trkb ref1 ref1b ref2 ref2b 0 vdd shift shiftb ser serb vdd 0 kavos_core
Xl1 outp outn 0 l1q l1qb vdd 0 strongarm
Xl2 outp outn 0 l2q l2qb vdd 0 strongarm
.ends neg

Xp1 vdd vcm vhalf p1p p1n pos vd=0.1
Xp3 vdd vcm vhalf p3p p3n pos vd=0.3
Xn1 vdd vcm vhalf n1p n1n neg vd=-0.1
Xn3 vdd vcm vhalf n3p n3n neg vd=-0.3

.control
save v(p1p) v(p1n) v(p3p) v(p3n) v(n1p) v(n1n) v(n3p) v(n3n)
tran 20p 80n 0 0.1n
* the held residues, read 27 ns after the series switch closed
meas tran p1p find v(p1p) at=79.9n
meas tran p1n find v(p1n) at=79.9n
meas tran p3p find v(p3p) at=79.9n
meas tran p3n find v(p3n) at=79.9n
meas tran n1p find v(n1p) at=79.9n
meas tran n1n find v(n1n) at=79.9n
meas tran n3p find v(n3p) at=79.9n
meas tran n3n find v(n3n) at=79.9n
let res_p1 = p1p - p1n
let res_p3 = p3p - p3n
let res_n1 = n1p - n1n
let res_n3 = n3p - n3n
let gain_pos = (res_p3 - res_p1) / 0.2
let gain_neg = (res_n3 - res_n1) / (-0.2)
echo "residues (V) at vd +0.1 +0.3 -0.1 -0.3: $&res_p1 $&res_p3 $&res_n1 $&res_n3"
echo "gain = $&gain_pos"
echo "gain = $&gain_neg"
.endc
.end
