* Bootstrapped switch bench
.include spice/bootstrap_switch.spice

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

* inputs from 50 ohm
* Each source is raised by its expected 50 ohm drop, so the switch sits near the named level.
VLO srclo 0 0.512
RLO srclo inlo 50
VMID srcmid 0 0.912
RMID srcmid inmid 50
VHI srchi 0 1.312
RHI srchi inhi 50

* switches under test
* Ammeters on the mid switch controls give the control pin charge.
VAON on onmid 0
VAONB onb onbmid 0
XLO inlo outlo on onb vdd vss bootstrap_switch
XMID inmid outmid onmid onbmid vdd vss bootstrap_switch
XHI inhi outhi on onb vdd vss bootstrap_switch

* loads, 4 pF and 1 kohm sinking about 0.23 mA
CLO outlo 0 4p
CMID outmid 0 4p
CHI outhi 0 4p
RLLO outlo reflo 1k
RLMID outmid refmid 1k
RLHI outhi refhi 1k
VRLO reflo 0 0.25
VRMID refmid 0 0.65
VRHI refhi 0 1.05

* series switch charge, both sides held at vcm
VQIN vcmin 0 {vcm}
VQOUT vcmout 0 {vcm}
VAQIN vcmin inss 0
VAQOUT vcmout outss 0
XSS inss outss on onb vdd vss bootstrap_switch

* turn-off charge injection, 4 pF alone
VILO injsrclo 0 0.5
RILO injsrclo injinlo 50
VIMID injsrcmid 0 0.9
RIMID injsrcmid injinmid 50
VIHI injsrchi 0 1.3
RIHI injsrchi injinhi 50
XILO injinlo injlo on onb vdd vss bootstrap_switch
XIMID injinmid injmid on onb vdd vss bootstrap_switch
XIHI injinhi injhi on onb vdd vss bootstrap_switch
CILO injlo 0 4p
CIMID injmid 0 4p
CIHI injhi 0 4p

* off state, out precharged to the far end of its range
VOFFA inoffa 0 0.4
VOFFB inoffb 0 1.4
XOFFA inoffa outoffa off offb vdd vss bootstrap_switch
XOFFB inoffb outoffb off offb vdd vss bootstrap_switch
COFFA outoffa 0 4p
COFFB outoffb 0 4p
.ic v(outoffa)=1.5 v(outoffb)=0.3

* measurements on the third frame
.meas tran vlo_in FIND v(inlo) AT=122n
.meas tran vlo_out FIND v(outlo) AT=122n
.meas tran vmid_in FIND v(inmid) AT=122n
.meas tran vmid_out FIND v(outmid) AT=122n
.meas tran vhi_in FIND v(inhi) AT=122n
.meas tran vhi_out FIND v(outhi) AT=122n
.meas tran ron_lo_ohm param='(vlo_in-vlo_out)*1000/(vlo_out-0.25)'
.meas tran ron_mid_ohm param='(vmid_in-vmid_out)*1000/(vmid_out-0.65)'
.meas tran ron_hi_ohm param='(vhi_in-vhi_out)*1000/(vhi_out-1.05)'

.meas tran vgs_lo MIN par('v(xlo.gate)-v(inlo)') FROM=107n TO=123.5n
.meas tran vgs_mid MIN par('v(xmid.gate)-v(inmid)') FROM=107n TO=123.5n
.meas tran vgs_hi MIN par('v(xhi.gate)-v(inhi)') FROM=107n TO=123.5n
.meas tran vgs_min param='min(min(vgs_lo,vgs_mid),vgs_hi)'

.meas tran t_close TRIG v(on) VAL={vdd/2} TD=100n RISE=1 TARG par('v(xhi.gate)-v(inhi)') VAL={0.8*vdd} TD=100n RISE=1
.meas tran t_close_ns param='t_close*1e9'
.meas tran t_open TRIG v(onb) VAL={vdd/2} TD=120n RISE=1 TARG par('v(xhi.gate)-v(inhi)') VAL=0.3 TD=120n FALL=1
.meas tran t_open_ns param='t_open*1e9'
.meas tran vgs_max MAX par('v(xhi.gate)-v(inhi)') FROM=105n TO=150n

.meas tran qin_c INTEG i(VAQIN) FROM=104.5n TO=110n
.meas tran qout_c INTEG i(VAQOUT) FROM=104.5n TO=110n
.meas tran qin_fc param='qin_c*1e15'
.meas tran qout_fc param='qout_c*1e15'

.meas tran qon_c INTEG i(VAON) FROM=104.5n TO=107n
.meas tran qonb_c INTEG i(VAONB) FROM=123n TO=126n
.meas tran cin_on_ff param='qon_c*1e15/vdd'
.meas tran cin_onb_ff param='qonb_c*1e15/vdd'

.meas tran voffa_end FIND v(outoffa) AT=150n
.meas tran voffb_end FIND v(outoffb) AT=150n
.meas tran off_droop_mv param='max(abs(voffa_end-1.5),abs(voffb_end-0.3))*1000'

* turn-off step on the output, third frame
.meas tran injlo_0 FIND v(injlo) AT=123n
.meas tran injlo_1 FIND v(injlo) AT=128n
.meas tran injmid_0 FIND v(injmid) AT=123n
.meas tran injmid_1 FIND v(injmid) AT=128n
.meas tran injhi_0 FIND v(injhi) AT=123n
.meas tran injhi_1 FIND v(injhi) AT=128n
.meas tran inj_lo_mv param='(injlo_1-injlo_0)*1000'
.meas tran inj_mid_mv param='(injmid_1-injmid_0)*1000'
.meas tran inj_hi_mv param='(injhi_1-injhi_0)*1000'

* run
.save v(ctl) v(on) v(onb) v(inlo) v(outlo) v(inmid) v(outmid) v(inhi) v(outhi)
+ v(xlo.gate) v(xmid.gate) v(xhi.gate) v(outoffa) v(outoffb) v(injlo) v(injmid) v(injhi) i(VAQIN) i(VAQOUT) i(VAON) i(VAONB)
.tran 10p 150n
.end
