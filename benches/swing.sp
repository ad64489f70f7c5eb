kavos swing: full scale in both signs, 50 mV shifted the wrong way, and the residue's drift on a full-scale sine
.include spice/kavos.spice
.include spice/kavos_core.spice
.include spice/bootstrap_switch.spice
.include spice/vcm_switch.spice
.include spice/strongarm.spice
.include spice/nonoverlap.spice
.include build/sequencer.spice
.include benches/stage.inc

* KLU runs these long transients about 1.7 times faster; the noise bench cannot use it
.option klu

* timing: reset leaves between clock edges, conversion k starts at t0 + k tc
.param t0 = 44.75n tc = 50n

* the sfdr bench's full-scale sine, crossing zero in the middle of the fifth conversion's ready
.param fin = 9.375Meg crossing = {t0 + 4*tc + 43.75n}

* supply ramp and reset
Vsupply vdd 0 PWL(0 0 10n {vdd})
Vrst rst_source 0 PWL(0 0 40.9n 0 41n {vdd})

* force the direction against the input in the third and fourth conversions
Vcal cal_source 0 PWL(0 0 {t0+2*tc+0.5n} 0 {t0+2*tc+0.6n} {vdd} {t0+4*tc+0.5n} {vdd} {t0+4*tc+0.6n} 0)
Vcalsign cal_sign_source 0 PWL(0 0 {t0+3*tc+0.5n} 0 {t0+3*tc+0.6n} {vdd})

* half the differential input
* Each DC step starts 1 ns into track, after the last residue is read, because the open samplers couple an input step onto the held output.
Vdc dc_half 0 PWL(0 0
+ {t0+0*tc+1n} 0       {t0+0*tc+2n} 0.4
+ {t0+1*tc+1n} 0.4     {t0+1*tc+2n} -0.4
+ {t0+2*tc+1n} -0.4    {t0+2*tc+2n} 0.025
+ {t0+3*tc+1n} 0.025   {t0+3*tc+2n} -0.025
+ {t0+4*tc+1n} -0.025  {t0+4*tc+2n} 0)

* fade the sine in over the same nanosecond of track, so it samples near +0.8 V and falls fastest in ready
Vsine sine_half 0 SIN(0 0.4 {fin} {crossing - 0.5/fin})
Vfade fade 0 PWL(0 0 {t0+4*tc+1n} 0 {t0+4*tc+2n} 1)
Bsp src_p 0 V = {vcm} + v(dc_half) + v(fade)*v(sine_half)
Bsn src_n 0 V = {vcm} - v(dc_half) - v(fade)*v(sine_half)

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits: ngspice steps a few fs past a breakpoint, which 9 digits print as the same time
option numdgt = 12
save v(src_p) v(src_n) v(outp) v(outn) v(xdut.trk) v(ready) v(sign)
+ v(xdut.xcore.b1p) v(xdut.xcore.t2p) v(xdut.xcore.b2p) v(xdut.xcore.xpp) v(xdut.xcore.xnp)
+ v(xdut.xcore.b1n) v(xdut.xcore.t2n) v(xdut.xcore.b2n) v(xdut.xcore.xpn) v(xdut.xcore.xnn)
tran 20p 297n 0 0.1n
rusage all
let src_p = v(src_p)
let src_n = v(src_n)
let out_p = v(outp)
let out_n = v(outn)
let trk = v(xdut.trk)
let ready = v(ready)
let sign = v(sign)
let t1_p = v(outp)
let b1_p = v(xdut.xcore.b1p)
let t2_p = v(xdut.xcore.t2p)
let b2_p = v(xdut.xcore.b2p)
let xp_p = v(xdut.xcore.xpp)
let xn_p = v(xdut.xcore.xnp)
let t1_n = v(outn)
let b1_n = v(xdut.xcore.b1n)
let t2_n = v(xdut.xcore.t2n)
let b2_n = v(xdut.xcore.b2n)
let xp_n = v(xdut.xcore.xpn)
let xn_n = v(xdut.xcore.xnn)
wrdata waves.txt src_p src_n out_p out_n trk ready sign t1_p b1_p t2_p b2_p xp_p xn_p t1_n b1_n t2_n b2_n xp_n xn_n
.endc
.end
