kavos sfdr: four DC conversions, the fold both ways, a lead-in and 32 of a full-scale sine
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

* coherent record: 15 cycles in 32 samples at 20 MS/s
.param t0 = 44.75n tc = 50n fs = 20Meg points = 32 cycles = 15
.param fin = {fs*cycles/points}

* supply ramp and reset
Vsupply vdd 0 PWL(0 0 10n {vdd})
Vrst rst_source 0 PWL(0 0 40.9n 0 41n {vdd})

* force D1 = +1, then -1, on the two conversions at vd = 0
Vcal cal_source 0 PWL(0 0 {t0+4*tc+0.5n} 0 {t0+4*tc+0.6n} {vdd} {t0+6*tc+0.5n} {vdd} {t0+6*tc+0.6n} 0)
Vcalsign cal_sign_source 0 PWL(0 0 {t0+4*tc+0.5n} 0 {t0+4*tc+0.6n} {vdd} {t0+5*tc+0.5n} {vdd} {t0+5*tc+0.6n} 0)

* half the differential input: DC conversions for G, vd = 0 twice for S, then the sine
* Each DC step starts 1 ns into track, after the last residue is read, because the open samplers couple an input step onto the held output.
Vdc dc_half 0 PWL(0 0
+ {t0+0*tc+1n} 0       {t0+0*tc+2n} 0.150
+ {t0+1*tc+1n} 0.150   {t0+1*tc+2n} -0.150
+ {t0+2*tc+1n} -0.150  {t0+2*tc+2n} 0.300
+ {t0+3*tc+1n} 0.300   {t0+3*tc+2n} -0.300
+ {t0+4*tc+1n} -0.300  {t0+4*tc+2n} 0)
Vsine dc_half sine_half SIN(0 0.4 {fin} {t0+6*tc})
Bsp src_p 0 V = {vcm} + v(sine_half)
Bsn src_n 0 V = {vcm} - v(sine_half)

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits: ngspice steps a few fs past a breakpoint, which 9 digits print as the same time
option numdgt = 12
save v(src_p) v(src_n) v(outp) v(outn) v(xdut.trk) v(ready) v(sign) v(vdd) i(vsupply) v(vcm_source) i(vcm) v(vhalf_source) i(vhalf)
tran 20p 1997n 0 0.25n
rusage all
let src_p = v(src_p)
let src_n = v(src_n)
let out_p = v(outp)
let out_n = v(outn)
let trk = v(xdut.trk)
let ready = v(ready)
let sign = v(sign)
let v_supply = v(vdd)
let i_supply = i(vsupply)
let v_vcm = v(vcm_source)
let i_vcm = i(vcm)
let v_vhalf = v(vhalf_source)
let i_vhalf = i(vhalf)
wrdata waves.txt src_p src_n out_p out_n trk ready sign v_supply i_supply v_vcm i_vcm v_vhalf i_vhalf
.endc
.end
