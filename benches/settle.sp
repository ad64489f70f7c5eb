kavos settle: small, mid and full-scale steps, and 50 mV shifted the wrong way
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

* force the direction against the input in the last two conversions
Vcal cal_source 0 PWL(0 0 {t0+6*tc+0.5n} 0 {t0+6*tc+0.6n} {vdd})
Vcalsign cal_sign_source 0 PWL(0 0 {t0+7*tc+0.5n} 0 {t0+7*tc+0.6n} {vdd})

* half the differential input: 5 mV, 50 mV, full scale, then 50 mV forced
* Each DC step starts 1 ns into track, after the last residue is read, because the open samplers couple an input step onto the held output.
Vdc dc_half 0 PWL(0 0
+ {t0+0*tc+1n} 0       {t0+0*tc+2n} 0.0025
+ {t0+1*tc+1n} 0.0025  {t0+1*tc+2n} -0.0025
+ {t0+2*tc+1n} -0.0025 {t0+2*tc+2n} 0.025
+ {t0+3*tc+1n} 0.025   {t0+3*tc+2n} -0.025
+ {t0+4*tc+1n} -0.025  {t0+4*tc+2n} 0.4
+ {t0+5*tc+1n} 0.4     {t0+5*tc+2n} -0.4
+ {t0+6*tc+1n} -0.4    {t0+6*tc+2n} 0.025
+ {t0+7*tc+1n} 0.025   {t0+7*tc+2n} -0.025)
Bsp src_p 0 V = {vcm} + v(dc_half)
Bsn src_n 0 V = {vcm} - v(dc_half)

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits: ngspice steps a few fs past a breakpoint, which 9 digits print as the same time
option numdgt = 12
save v(src_p) v(src_n) v(outp) v(outn) v(xdut.trk) v(ready) v(sign) v(clk) v(xdut.stack)
tran 20p 447n 0 0.1n
rusage all
let src_p = v(src_p)
let src_n = v(src_n)
let out_p = v(outp)
let out_n = v(outn)
let trk = v(xdut.trk)
let ready = v(ready)
let sign = v(sign)
let clk = v(clk)
let stack = v(xdut.stack)
wrdata waves.txt src_p src_n out_p out_n trk ready sign clk stack
.endc
.end
