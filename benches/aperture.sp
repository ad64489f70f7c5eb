kavos aperture: vd = 0 and ramps of either slope through the sample under every pair of forced signs, then ramps at +/-0.5 V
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

* supply ramp and reset
Vsupply vdd 0 PWL(0 0 10n {vdd})
Vrst rst_source 0 PWL(0 0 40.9n 0 41n {vdd})

* force D1 in the order + + - - from the lead-in on, so that after it each conversion
* meets one of the four pairs of previous and present sign with each slope (+, -, 0) once;
* the six conversions at +/-0.5 V that follow take the sign of their input
Vcal cal_source 0 PWL(0 0 {t0+0.5n} 0 {t0+0.6n} {vdd})
Vcalsign cal_sign_source 0 PWL(0 {vdd}
+ {t0+2*tc+0.5n} {vdd} {t0+2*tc+0.6n} 0
+ {t0+4*tc+0.5n} 0 {t0+4*tc+0.6n} {vdd}
+ {t0+6*tc+0.5n} {vdd} {t0+6*tc+0.6n} 0
+ {t0+8*tc+0.5n} 0 {t0+8*tc+0.6n} {vdd}
+ {t0+10*tc+0.5n} {vdd} {t0+10*tc+0.6n} 0
+ {t0+12*tc+0.5n} 0 {t0+12*tc+0.6n} {vdd}
+ {t0+14*tc+0.5n} {vdd} {t0+14*tc+0.6n} 0
+ {t0+16*tc+0.5n} 0 {t0+16*tc+0.6n} {vdd}
+ {t0+18*tc+0.5n} {vdd} {t0+18*tc+0.6n} 0)

* half the differential input: vd moves at 40 mV/ns, near the full-scale sine's 47 mV/ns
* at its zero crossing, from 2 ns into track to 3.6 ns into stack, and crosses zero near
* the sample. Each step back starts 1 ns into track, after the last residue is read.
* The last six ramps and levels pass +/-0.5 V at the sample with the same shape, so that the
* feedthrough of the held input is the same; they reach 0.59 V a side, past full scale, in hold.
Vdc dc_half 0 PWL(0 0
+ {t0+1*tc+1n} 0 {t0+1*tc+2n} -0.338 {t0+1*tc+36n} 0.342
+ {t0+2*tc+1n} 0.342 {t0+2*tc+2n} 0.338 {t0+2*tc+36n} -0.342
+ {t0+3*tc+1n} -0.342 {t0+3*tc+2n} 0
+ {t0+4*tc+1n} 0 {t0+4*tc+2n} -0.338 {t0+4*tc+36n} 0.342
+ {t0+5*tc+1n} 0.342 {t0+5*tc+2n} 0.338 {t0+5*tc+36n} -0.342
+ {t0+6*tc+1n} -0.342 {t0+6*tc+2n} 0
+ {t0+7*tc+1n} 0 {t0+7*tc+2n} -0.338 {t0+7*tc+36n} 0.342
+ {t0+8*tc+1n} 0.342 {t0+8*tc+2n} 0.338 {t0+8*tc+36n} -0.342
+ {t0+9*tc+1n} -0.342 {t0+9*tc+2n} 0
+ {t0+10*tc+1n} 0 {t0+10*tc+2n} -0.338 {t0+10*tc+36n} 0.342
+ {t0+11*tc+1n} 0.342 {t0+11*tc+2n} 0.338 {t0+11*tc+36n} -0.342
+ {t0+12*tc+1n} -0.342 {t0+12*tc+2n} 0
+ {t0+13*tc+1n} 0 {t0+13*tc+2n} -0.088 {t0+13*tc+36n} 0.592
+ {t0+14*tc+1n} 0.592 {t0+14*tc+2n} -0.588 {t0+14*tc+36n} 0.092
+ {t0+15*tc+1n} 0.092 {t0+15*tc+2n} -0.25
+ {t0+16*tc+1n} -0.25 {t0+16*tc+2n} 0.25
+ {t0+17*tc+1n} 0.25 {t0+17*tc+2n} 0.588 {t0+17*tc+36n} -0.092
+ {t0+18*tc+1n} -0.092 {t0+18*tc+2n} 0.088 {t0+18*tc+36n} -0.592
+ {t0+19*tc+1n} -0.592 {t0+19*tc+2n} 0)
Bsp src_p 0 V = {vcm} + v(dc_half)
Bsn src_n 0 V = {vcm} - v(dc_half)

.control
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(src_p) v(src_n) v(outp) v(outn) v(xdut.trk) v(ready) v(sign)
tran 20p 997n 0 0.25n
rusage all
let src_p = v(src_p)
let src_n = v(src_n)
let out_p = v(outp)
let out_n = v(outn)
let trk = v(xdut.trk)
let ready = v(ready)
let sign = v(sign)
wrdata waves.txt src_p src_n out_p out_n trk ready sign
.endc
.end
