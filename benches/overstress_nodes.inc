* terminal nets of the MOSFETs under kavos_core and nonoverlap
.save v(inn) v(inp) v(outn) v(outp) v(vcm) v(vdd) v(vhalf) v(xdut.decide) v(xdut.dneg) v(xdut.dnegb)
+ v(xdut.dpos) v(xdut.dposb) v(xdut.idle) v(xdut.neg) v(xdut.pos) v(xdut.ref1) v(xdut.ref1b)
+ v(xdut.ref2) v(xdut.ref2b) v(xdut.refresh) v(xdut.ser) v(xdut.serb) v(xdut.stack) v(xdut.strobe)
+ v(xdut.track) v(xdut.trk) v(xdut.trkb) v(xdut.xcore.b1n) v(xdut.xcore.b1p) v(xdut.xcore.b2n)
+ v(xdut.xcore.b2p) v(xdut.xcore.t2n) v(xdut.xcore.t2p) v(xdut.xcore.xdnvn.bb)
+ v(xdut.xcore.xdnvn.bt) v(xdut.xcore.xdnvn.gate) v(xdut.xcore.xdnvn.mid) v(xdut.xcore.xdnvn.pg)
+ v(xdut.xcore.xdnvp.bb) v(xdut.xcore.xdnvp.bt) v(xdut.xcore.xdnvp.gate) v(xdut.xcore.xdnvp.mid)
+ v(xdut.xcore.xdnvp.pg) v(xdut.xcore.xnn) v(xdut.xcore.xnp) v(xdut.xcore.xpn) v(xdut.xcore.xpp)
+ v(xdut.xcore.xr1n.bb) v(xdut.xcore.xr1n.bt) v(xdut.xcore.xr1n.gate) v(xdut.xcore.xr1n.mid)
+ v(xdut.xcore.xr1n.pg) v(xdut.xcore.xr1p.bb) v(xdut.xcore.xr1p.bt) v(xdut.xcore.xr1p.gate)
+ v(xdut.xcore.xr1p.mid) v(xdut.xcore.xr1p.pg) v(xdut.xcore.xr2n.bb) v(xdut.xcore.xr2n.bt)
+ v(xdut.xcore.xr2n.gate) v(xdut.xcore.xr2n.mid) v(xdut.xcore.xr2n.pg) v(xdut.xcore.xr2p.bb)
+ v(xdut.xcore.xr2p.bt) v(xdut.xcore.xr2p.gate) v(xdut.xcore.xr2p.mid) v(xdut.xcore.xr2p.pg)
+ v(xdut.xcore.xs1n.bb) v(xdut.xcore.xs1n.bt) v(xdut.xcore.xs1n.gate) v(xdut.xcore.xs1n.mid)
+ v(xdut.xcore.xs1n.pg) v(xdut.xcore.xs1p.bb) v(xdut.xcore.xs1p.bt) v(xdut.xcore.xs1p.gate)
+ v(xdut.xcore.xs1p.mid) v(xdut.xcore.xs1p.pg) v(xdut.xcore.xs2n.bb) v(xdut.xcore.xs2n.bt)
+ v(xdut.xcore.xs2n.gate) v(xdut.xcore.xs2n.mid) v(xdut.xcore.xs2n.pg) v(xdut.xcore.xs2p.bb)
+ v(xdut.xcore.xs2p.bt) v(xdut.xcore.xs2p.gate) v(xdut.xcore.xs2p.mid) v(xdut.xcore.xs2p.pg)
+ v(xdut.xcore.xssn.bb) v(xdut.xcore.xssn.bt) v(xdut.xcore.xssn.gate) v(xdut.xcore.xssn.mid)
+ v(xdut.xcore.xssn.pg) v(xdut.xcore.xssp.bb) v(xdut.xcore.xssp.bt) v(xdut.xcore.xssp.gate)
+ v(xdut.xcore.xssp.mid) v(xdut.xcore.xssp.pg) v(xdut.xcore.xupvn.bb) v(xdut.xcore.xupvn.bt)
+ v(xdut.xcore.xupvn.gate) v(xdut.xcore.xupvn.mid) v(xdut.xcore.xupvn.pg) v(xdut.xcore.xupvp.bb)
+ v(xdut.xcore.xupvp.bt) v(xdut.xcore.xupvp.gate) v(xdut.xcore.xupvp.mid) v(xdut.xcore.xupvp.pg)
+ v(xdut.xphase.closeable) v(xdut.xphase.dneg_en) v(xdut.xphase.dneg_n) v(xdut.xphase.dnegb_en)
+ v(xdut.xphase.dnegb_n) v(xdut.xphase.dpos_en) v(xdut.xphase.dpos_n) v(xdut.xphase.dposb_en)
+ v(xdut.xphase.dposb_n) v(xdut.xphase.free2) v(xdut.xphase.idleb) v(xdut.xphase.neg_held)
+ v(xdut.xphase.pos_held) v(xdut.xphase.ref1_en) v(xdut.xphase.ref1_n) v(xdut.xphase.ref1b_en)
+ v(xdut.xphase.ref1b_n) v(xdut.xphase.ref2_en) v(xdut.xphase.ref2_n) v(xdut.xphase.ref2b_en)
+ v(xdut.xphase.ref2b_n) v(xdut.xphase.ser_en) v(xdut.xphase.ser_late) v(xdut.xphase.ser_n)
+ v(xdut.xphase.serb_en) v(xdut.xphase.serb_late) v(xdut.xphase.serb_n) v(xdut.xphase.shifting)
+ v(xdut.xphase.strobe_early) v(xdut.xphase.strobe_en) v(xdut.xphase.strobe_mid)
+ v(xdut.xphase.strobe_mid2) v(xdut.xphase.strobe_mid3) v(xdut.xphase.strobe_mid4)
+ v(xdut.xphase.strobe_mid5) v(xdut.xphase.strobe_mid6) v(xdut.xphase.strobe_mid7)
+ v(xdut.xphase.strobe_n) v(xdut.xphase.track_late) v(xdut.xphase.track_mid)
+ v(xdut.xphase.track_mid2) v(xdut.xphase.track_mid3) v(xdut.xphase.track_mid4)
+ v(xdut.xphase.trk_en) v(xdut.xphase.trk_n) v(xdut.xphase.trkb_en) v(xdut.xphase.trkb_n)
+ v(xdut.xphase.xdly_ser.a_27_47#) v(xdut.xphase.xdly_serb.a_27_47#)
+ v(xdut.xphase.xdly_strobe.a_27_47#) v(xdut.xphase.xdly_strobe2.a_27_47#)
+ v(xdut.xphase.xdly_strobe3.a_27_47#) v(xdut.xphase.xdly_strobe4.a_27_47#)
+ v(xdut.xphase.xdly_strobe5.a_27_47#) v(xdut.xphase.xdly_strobe6.a_27_47#)
+ v(xdut.xphase.xdly_strobe7.a_27_47#) v(xdut.xphase.xdly_strobe8.a_27_47#)
+ v(xdut.xphase.xdly_track.a_27_47#) v(xdut.xphase.xdly_track2.a_27_47#)
+ v(xdut.xphase.xdly_track3.a_27_47#) v(xdut.xphase.xdly_track4.a_27_47#)
+ v(xdut.xphase.xdly_track5.a_27_47#) v(xdut.xphase.xen_closeable.a_297_47#)
+ v(xdut.xphase.xen_closeable.a_382_297#) v(xdut.xphase.xen_closeable.a_79_21#)
+ v(xdut.xphase.xen_dneg.a_212_413#) v(xdut.xphase.xen_dneg.a_27_413#)
+ v(xdut.xphase.xen_dneg.a_297_47#) v(xdut.xphase.xen_dnegb.a_229_47#)
+ v(xdut.xphase.xen_dnegb.a_27_93#) v(xdut.xphase.xen_dpos.a_212_413#)
+ v(xdut.xphase.xen_dpos.a_27_413#) v(xdut.xphase.xen_dpos.a_297_47#)
+ v(xdut.xphase.xen_dposb.a_229_47#) v(xdut.xphase.xen_dposb.a_27_93#)
+ v(xdut.xphase.xen_free2.a_109_297#) v(xdut.xphase.xen_free2.a_193_297#)
+ v(xdut.xphase.xen_ref1.a_223_47#) v(xdut.xphase.xen_ref1.a_27_47#)
+ v(xdut.xphase.xen_ref1.a_343_93#) v(xdut.xphase.xen_ref1.a_429_93#)
+ v(xdut.xphase.xen_ref1.a_515_93#) v(xdut.xphase.xen_ref1.a_615_93#)
+ v(xdut.xphase.xen_ref1b.a_218_47#) v(xdut.xphase.xen_ref1b.a_27_93#)
+ v(xdut.xphase.xen_ref1b.a_326_47#) v(xdut.xphase.xen_ref1b.a_426_47#)
+ v(xdut.xphase.xen_ref1b.a_496_21#) v(xdut.xphase.xen_ref2.a_109_47#)
+ v(xdut.xphase.xen_ref2.a_197_47#) v(xdut.xphase.xen_ref2.a_27_47#)
+ v(xdut.xphase.xen_ref2.a_303_47#) v(xdut.xphase.xen_ref2b.a_109_47#)
+ v(xdut.xphase.xen_ref2b.a_193_47#) v(xdut.xphase.xen_ref2b.a_277_47#)
+ v(xdut.xphase.xen_ser.a_207_413#) v(xdut.xphase.xen_ser.a_27_413#)
+ v(xdut.xphase.xen_ser.a_297_47#) v(xdut.xphase.xen_serb.a_206_47#)
+ v(xdut.xphase.xen_serb.a_27_93#) v(xdut.xphase.xen_shifting.a_113_47#)
+ v(xdut.xphase.xen_strobe.a_109_93#) v(xdut.xphase.xen_strobe.a_209_311#)
+ v(xdut.xphase.xen_strobe.a_296_53#) v(xdut.xphase.xen_strobe.a_368_53#)
+ v(xdut.xphase.xen_trk.a_193_413#) v(xdut.xphase.xen_trk.a_27_413#)
+ v(xdut.xphase.xen_trk.a_297_47#) v(xdut.xphase.xen_trk.a_369_47#) v(xdut.xphase.xen_trk.a_469_47#)
+ v(xdut.xphase.xen_trkb.a_109_93#) v(xdut.xphase.xen_trkb.a_215_53#)
+ v(xdut.xphase.xen_trkb.a_297_297#) v(xdut.xphase.xen_trkb.a_369_297#)
