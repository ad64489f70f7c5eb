kavos model: DC conversions in both halves, the fold both ways, a lead-in and 32 of a full-scale sine
* python/model_bench.py fills in the capitalised fields between @ signs, from the record in python/kavos/model.py.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/kavos.spice"
.include "@ROOT@/spice/strongarm.spice"
.include "@ROOT@/spice/nonoverlap.spice"
.include "@ROOT@/build/sequencer.spice"
.include "@ROOT@/benches/stage.inc"

* KLU runs these long transients about 1.7 times faster; the noise bench cannot use it
.option klu

* coherent record after the DC conversions and the fold, as in the sfdr deck
.param t0 = 44.75n tc = 50n fs = 20Meg @RECORD@
.param fin = {fs*cycles/points}

* supply ramp and reset
Vsupply vdd 0 PWL(0 0 10n {vdd})
Vrst rst_source 0 PWL(0 0 40.9n 0 41n {vdd})

* force D1 = +1, then -1, on the two conversions at vd = 0
Vcal cal_source 0 PWL(@CAL@)
Vcalsign cal_sign_source 0 PWL(@CALSIGN@)

* half the differential input: DC conversions for G, offset and a3, vd = 0 twice for S, then the sine
* Each DC step starts 1 ns into track, after the last residue is read, because the open samplers couple an input step onto the held output.
Vdc dc_half 0 PWL(@DC@)
Vsine sine_half dc_half SIN(0 0.4 {fin} {t0+first*tc})
Bsp src_p 0 V = {vcm} + v(sine_half)
Bsn src_n 0 V = {vcm} - v(sine_half)

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits: ngspice steps a few fs past a breakpoint, which 9 digits print as the same time
option numdgt = 12
save v(src_p) v(src_n) v(outp) v(outn) v(xdut.trk) v(ready) v(sign)
tran 20p @STOP@ 0 0.25n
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
