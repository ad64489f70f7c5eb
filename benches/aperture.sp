kavos aperture: levels of +/-0.7 V and ramps of either slope through vd = 0 under every pair of forced signs, each twice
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

* force D1 from the lead-in on. After it come eight groups of three: a conversion at
* vd = +0.7 or -0.7 V with D1 the sign of its input, then two at vd = 0 with D1 forced.
* Across the groups each pair of previous and present sign meets each slope twice at
* vd = 0, once after a level and once after vd = 0, so the previous input is not always
* near zero; each level is met at rest and on both slopes.
Vcal cal_source 0 PWL(0 0 {t0+0.5n} 0 {t0+0.6n} {vdd})
Vcalsign cal_sign_source 0 PWL(0 {vdd}
+ {t0+5*tc+0.5n} {vdd} {t0+5*tc+0.6n} 0
+ {t0+11*tc+0.5n} 0 {t0+11*tc+0.6n} {vdd}
+ {t0+12*tc+0.5n} {vdd} {t0+12*tc+0.6n} 0
+ {t0+13*tc+0.5n} 0 {t0+13*tc+0.6n} {vdd}
+ {t0+15*tc+0.5n} {vdd} {t0+15*tc+0.6n} 0
+ {t0+16*tc+0.5n} 0 {t0+16*tc+0.6n} {vdd}
+ {t0+17*tc+0.5n} {vdd} {t0+17*tc+0.6n} 0
+ {t0+18*tc+0.5n} 0 {t0+18*tc+0.6n} {vdd}
+ {t0+19*tc+0.5n} {vdd} {t0+19*tc+0.6n} 0
+ {t0+20*tc+0.5n} 0 {t0+20*tc+0.6n} {vdd}
+ {t0+22*tc+0.5n} {vdd} {t0+22*tc+0.6n} 0
+ {t0+24*tc+0.5n} 0 {t0+24*tc+0.6n} {vdd})

* half the differential input: each ramp moves vd at 80 mV/ns, 1.7 times the full-scale
* sine's 47 mV/ns at its zero crossing, from 13.6 to 24.6 ns into its conversion, and passes
* its level at 19.6 ns, between the samples of ff_hot (19.35 ns) and ss_cold (19.86 ns).
* The 6 ns before the sample are 4.5 tracking time constants at ss_cold, and every ramp has
* the same shape, so what is left of the ramp's start and the feedthrough of the input moving
* in hold are the same on every ramp. Each step back starts 1 ns into its conversion, after
* the last residue is read, and takes 2 ns, so it moves a side at most 0.4 V/ns, half the
* overstress bench's step. A side stays within 0.59 V, in track and in hold.
Vdc dc_half 0 PWL(0 0
+ {t0+1*tc+1n} 0 {t0+1*tc+3n} 0.59 {t0+1*tc+13.6n} 0.59 {t0+1*tc+24.6n} 0.15
+ {t0+2*tc+1n} 0.15 {t0+2*tc+3n} -0.24 {t0+2*tc+13.6n} -0.24 {t0+2*tc+24.6n} 0.20
+ {t0+3*tc+1n} 0.20 {t0+3*tc+3n} 0.24 {t0+3*tc+13.6n} 0.24 {t0+3*tc+24.6n} -0.20
+ {t0+4*tc+1n} -0.20 {t0+4*tc+3n} 0.35
+ {t0+5*tc+1n} 0.35 {t0+5*tc+3n} 0.24 {t0+5*tc+13.6n} 0.24 {t0+5*tc+24.6n} -0.20
+ {t0+6*tc+1n} -0.20 {t0+6*tc+3n} -0.24 {t0+6*tc+13.6n} -0.24 {t0+6*tc+24.6n} 0.20
+ {t0+7*tc+1n} 0.20 {t0+7*tc+3n} -0.59 {t0+7*tc+13.6n} -0.59 {t0+7*tc+24.6n} -0.15
+ {t0+8*tc+1n} -0.15 {t0+8*tc+3n} -0.24 {t0+8*tc+13.6n} -0.24 {t0+8*tc+24.6n} 0.20
+ {t0+9*tc+1n} 0.20 {t0+9*tc+3n} 0.24 {t0+9*tc+13.6n} 0.24 {t0+9*tc+24.6n} -0.20
+ {t0+10*tc+1n} -0.20 {t0+10*tc+3n} -0.11 {t0+10*tc+13.6n} -0.11 {t0+10*tc+24.6n} -0.55
+ {t0+11*tc+1n} -0.55 {t0+11*tc+3n} -0.24 {t0+11*tc+13.6n} -0.24 {t0+11*tc+24.6n} 0.20
+ {t0+12*tc+1n} 0.20 {t0+12*tc+3n} 0.24 {t0+12*tc+13.6n} 0.24 {t0+12*tc+24.6n} -0.20
+ {t0+13*tc+1n} -0.20 {t0+13*tc+3n} 0.59 {t0+13*tc+13.6n} 0.59 {t0+13*tc+24.6n} 0.15
+ {t0+14*tc+1n} 0.15 {t0+14*tc+3n} 0.24 {t0+14*tc+13.6n} 0.24 {t0+14*tc+24.6n} -0.20
+ {t0+15*tc+1n} -0.20 {t0+15*tc+3n} -0.24 {t0+15*tc+13.6n} -0.24 {t0+15*tc+24.6n} 0.20
+ {t0+16*tc+1n} 0.20 {t0+16*tc+3n} 0.11 {t0+16*tc+13.6n} 0.11 {t0+16*tc+24.6n} 0.55
+ {t0+17*tc+1n} 0.55 {t0+17*tc+3n} -0.24 {t0+17*tc+13.6n} -0.24 {t0+17*tc+24.6n} 0.20
+ {t0+18*tc+1n} 0.20 {t0+18*tc+3n} -0.24 {t0+18*tc+13.6n} -0.24 {t0+18*tc+24.6n} 0.20
+ {t0+19*tc+1n} 0.20 {t0+19*tc+3n} -0.35
+ {t0+20*tc+1n} -0.35 {t0+20*tc+3n} 0.24 {t0+20*tc+13.6n} 0.24 {t0+20*tc+24.6n} -0.20
+ {t0+21*tc+1n} -0.20 {t0+21*tc+3n} -0.24 {t0+21*tc+13.6n} -0.24 {t0+21*tc+24.6n} 0.20
+ {t0+22*tc+1n} 0.20 {t0+22*tc+3n} -0.59 {t0+22*tc+13.6n} -0.59 {t0+22*tc+24.6n} -0.15
+ {t0+23*tc+1n} -0.15 {t0+23*tc+3n} 0.24 {t0+23*tc+13.6n} 0.24 {t0+23*tc+24.6n} -0.20
+ {t0+24*tc+1n} -0.20 {t0+24*tc+3n} 0.24 {t0+24*tc+13.6n} 0.24 {t0+24*tc+24.6n} -0.20)
Bsp src_p 0 V = {vcm} + v(dc_half)
Bsn src_n 0 V = {vcm} - v(dc_half)

* Keep the largest timestep at 20 ps. With 250 ps the sampling instant moved by up to 15 ps
* between ramps at ss_cold, with the solver's step history after each ramp's start, which moved
* the residue by up to 1.6 mV. With 50 ps the fall of track still moved by up to 24 ps from one
* conversion to the next at ss_cold, and the fit's residuals were 0.34 mV; with 20 ps every
* sample falls on the same instant to 0.1 ps and the residuals are 15 uV, for 15 % more time.
.control
set wr_singlescale
set wr_vecnames
* 13 significant digits: ngspice steps a few fs past a breakpoint, which 9 digits print as the same time
option numdgt = 12
save v(src_p) v(src_n) v(outp) v(outn) v(xdut.trk) v(ready) v(sign)
tran 20p 1297n 0 0.02n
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
