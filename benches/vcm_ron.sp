* Common-mode switch bench
.include spice/vcm_switch.spice

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* control, 18.75 ns track in a 50 ns frame
VCTL ctl 0 pulse(0 {vdd} 5n 100p 100p 18.65n 50n)
XDRV1 ctl vss vss vdd vdd onb sky130_fd_sc_hd__inv_2
XDRV2 onb vss vss vdd vdd on sky130_fd_sc_hd__inv_2

* static off controls
XDRV3 vss vss vss vdd vdd offb sky130_fd_sc_hd__inv_2
XDRV4 offb vss vss vdd vdd off sky130_fd_sc_hd__inv_2

* common mode through 10 ohm
VCM vcmsrc 0 {vcm}
RCM vcmsrc in 10

* switch under test
* Ammeters on the controls give the control pin charge.
VAON on onsw 0
VAONB onb onbsw 0
XSW in out onsw onbsw vdd vss vcm_switch

* load, 4 pF and 5 kohm sinking about 0.1 mA
COUT out 0 4p
RLOAD out ref 5k
VREF ref 0 0.4

* off state, out precharged to either end of its range
XOFFA in outoffa off offb vdd vss vcm_switch
XOFFB in outoffb off offb vdd vss vcm_switch
COFFA outoffa 0 4p
COFFB outoffb 0 4p
.ic v(outoffa)=1.5 v(outoffb)=0.3

* on resistance, third frame
.meas tran vin_on FIND v(in) AT=122n
.meas tran vout_on FIND v(out) AT=122n
.meas tran ron_ohm param='(vin_on-vout_on)*5000/(vout_on-0.4)'

* boosted gate and closing time
.meas tran vgs_min MIN par('v(xsw.gate)-v(in)') FROM=107n TO=123.5n
.meas tran vgs_max MAX par('v(xsw.gate)-v(in)') FROM=105n TO=150n
.meas tran t_close TRIG v(onsw) VAL={vdd/2} TD=100n RISE=1 TARG par('v(xsw.gate)-v(in)') VAL={0.8*vdd} TD=100n RISE=1
.meas tran t_close_ns param='t_close*1e9'

* time constant with 4 pF
.meas tran tau_ns param='ron_ohm*4e-3'

* control pin charge
.meas tran qon_c INTEG i(VAON) FROM=104.5n TO=107n
.meas tran qonb_c INTEG i(VAONB) FROM=123n TO=126n
.meas tran cin_on_ff param='qon_c*1e15/vdd'
.meas tran cin_onb_ff param='qonb_c*1e15/vdd'

* off leakage
.meas tran voffa_end FIND v(outoffa) AT=150n
.meas tran voffb_end FIND v(outoffb) AT=150n
.meas tran off_droop_mv param='max(abs(voffa_end-1.5),abs(voffb_end-0.3))*1000'

* run
.save v(ctl) v(onsw) v(onbsw) v(in) v(out) v(xsw.gate) v(outoffa) v(outoffb) i(VAON) i(VAONB)
.tran 10p 150n
.end
