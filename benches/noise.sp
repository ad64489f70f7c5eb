kavos noise: held output noise in both shift directions, and the sampling capacitors
* python/noise_bench.py fills in the capitalised fields between @ signs from the netlist that the run simulates.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/strongarm.spice"

* run .noise on the sparse solver, since ngspice has no .noise with KLU
.option sparse

* supply and references through 10 ohm
Vsupply vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 10
Vhalf vhalf_source 0 {vhalf}
Rhalf vhalf_source vhalf 10

* reference for .noise only; the output noise does not depend on it
Vnoise noise_ref 0 DC 0 AC 1
Rnoise noise_ref 0 1k noisy=0

* phases: track, decide, shift, then stack held; DC values are the hold state
Vtrk trk_source 0 DC 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Vtrkb trkb_source 0 DC {vdd} PWL(0 0 20n 0 20.1n {vdd})
Vref1 ref1_source 0 DC 0 PWL(0 {vdd} 32n {vdd} 32.1n 0)
Vref1b ref1b_source 0 DC {vdd} PWL(0 0 32n 0 32.1n {vdd})
Vref2 ref2_source 0 DC 0 PWL(0 {vdd} 26n {vdd} 26.1n 0)
Vref2b ref2b_source 0 DC {vdd} PWL(0 0 26n 0 26.1n {vdd})
Vshift shift_source 0 DC {vdd} PWL(0 0 27n 0 27.1n {vdd})
Vshiftb shiftb_source 0 DC 0 PWL(0 {vdd} 27n {vdd} 27.1n 0)
Vser ser_source 0 DC {vdd} PWL(0 0 33n 0 33.1n {vdd})
Vserb serb_source 0 DC 0 PWL(0 {vdd} 33n {vdd} 33.1n 0)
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

* inputs through 50 ohm: core a +0.6 V shifted by pos, b +0.2 V by pos, c -0.6 V by neg
Bsa src_pa 0 V = {vcm} + 0.3
Bna src_na 0 V = {vcm} - 0.3
Bsb src_pb 0 V = {vcm} + 0.1
Bnb src_nb 0 V = {vcm} - 0.1
Bsc src_pc 0 V = {vcm} - 0.3
Bnc src_nc 0 V = {vcm} + 0.3
Rpa src_pa inpa 50
Rna src_na inna 50
Rpb src_pb inpb 50
Rnb src_nb innb 50
Rpc src_pc inpc 50
Rnc src_nc innc 50

* cores, each loaded by two idle comparators
Xa inpa inna outpa outna vcm vhalf trk trkb ref1 ref1b ref2 ref2b shift shiftb 0 vdd ser serb vdd 0 kavos_core
Xb inpb innb outpb outnb vcm vhalf trk trkb ref1 ref1b ref2 ref2b shift shiftb 0 vdd ser serb vdd 0 kavos_core
Xc inpc innc outpc outnc vcm vhalf trk trkb ref1 ref1b ref2 ref2b 0 vdd shift shiftb ser serb vdd 0 kavos_core
Xla1 outpa outna 0 la1q la1qb vdd 0 strongarm
Xla2 outpa outna 0 la2q la2qb vdd 0 strongarm
Xlb1 outpb outnb 0 lb1q lb1qb vdd 0 strongarm
Xlb2 outpb outnb 0 lb2q lb2qb vdd 0 strongarm
Xlc1 outpc outnc 0 lc1q lc1qb vdd 0 strongarm
Xlc2 outpc outnc 0 lc2q lc2qb vdd 0 strongarm

* noiseless DC pins for the nodes that float in hold, set from the transient
* They only fix the operating point of .noise, so they must add no noise of their own.
.subckt pin node value
Rpin node value 1e12 noisy=0
.ends pin
@PINS@

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits: ngspice steps a few fs past a breakpoint, which 9 digits print as the same time
option numdgt = 12
save v(outpb) v(outnb)
@SAVE@
tran 20p 60n 0 0.1n

* hold values at the end of the record
let last = length(time) - 1
let held_a = v(outpa)[last] - v(outna)[last]
let held_b = v(outpb)[last] - v(outnb)[last]
let held_c = v(outpc)[last] - v(outnc)[last]
let gain_hold = (held_a - held_b) / 0.4

* pin each floating node where the transient left it
@HOLD@

* integrate the held output noise over the full band, each direction
delete all
noise v(outpa, outna) vnoise dec 20 1k 1T
setplot noise2
let hold_down = onoise_total^2
echo "hold_down $&hold_down" > noise.txt
noise v(outpc, outnc) vnoise dec 20 1k 1T
setplot noise4
let hold_up = onoise_total^2
echo "hold_up $&hold_up" >> noise.txt

* read the hold gain and the capacitor units from the first plot
setplot tran1
echo "gain_hold $&gain_hold" >> noise.txt
@CAPACITORS@
rusage all
.endc
.end
