* StrongARM offset and resolve time

.include spice/strongarm.spice

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* inputs behind the sampling capacitors
* the ramp holds at -55 mV for four strobes, then moves 0.25 mV a strobe up to +55 mV
Vinp srcp 0 pwl(0 {vcm-0.0275} 20n {vcm-0.0275} 2.22u {vcm+0.0275})
Vinn srcn 0 pwl(0 {vcm+0.0275} 20n {vcm+0.0275} 2.22u {vcm-0.0275})
Rinp srcp inp 1k
Rinn srcn inn 1k
Cinp inp 0 4p
Cinn inn 0 4p

* clock, rising at 2 ns + k*5 ns
Vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
Xclk clksrc 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4

* device under test
Xdut inp inn clk q qb vdd 0 strongarm

* load, a sequencer gate
Xload q 0 0 vdrv vdrv qload sky130_fd_sc_hd__inv_1

.save v(vdd) v(inp) v(inn) v(q) v(clk) i(Vdd)

.control
tran 0.2n 2.23u
meas tran vdd_level avg v(vdd) from=0 to=1n
let half = vdd_level/2
let cm_level = (v(inp)[0] + v(inn)[0])/2

* find the first strobe that gave q high
meas tran t_flip when v(q)=$&half rise=1 from=15n
meas tran q_end find v(q) at=2.22u
let vd = v(inp) - v(inn)
let strobe = floor((t_flip - 2n)/5n)
let t_high = 2.2n + strobe*5n
let t_low = t_high - 5n
meas tran vd_high find vd at=$&t_high
meas tran vd_low find vd at=$&t_low
let offset_mv = 1000*(vd_high + vd_low)/2
if q_end > half
  echo "offset_mv = $&offset_mv"
else
  echo "q fell back low after the flip, no offset"
end

* energy per strobe over the ramp
meas tran charge integ i(Vdd) from=20n to=2220n
let energy_fj = -1e15*charge*vdd_level/440
let power_uw = energy_fj*20e6*1e-9
echo "energy_fj = $&energy_fj"
echo "power_uw = $&power_uw"

* resolve 1 mV beyond the offset
* strobe once 1 mV below it, step the input, then strobe again 40 ns later once the 4 ns input settles
let p_before = cm_level + (offset_mv - 1)/2000
let p_after = cm_level + (offset_mv + 1)/2000
let n_before = cm_level - (offset_mv - 1)/2000
let n_after = cm_level - (offset_mv + 1)/2000
alter @Vinp[pwl] = [ 0 $&p_before 7n $&p_before 8n $&p_after ]
alter @Vinn[pwl] = [ 0 $&n_before 7n $&n_before 8n $&n_after ]
alter @Vclk[pulse] = [ 0 $&vdd_level 2n 100p 100p 2.4n 40n ]
tran 0.1n 45n
meas tran vdd_level avg v(vdd) from=0 to=1n
let half = vdd_level/2
meas tran t_strobe when v(clk)=$&half rise=2
meas tran t_q when v(q)=$&half rise=1 from=10n
let resolve_ns = (t_q - t_strobe)*1e9
echo "resolve_ns = $&resolve_ns"
rusage all
.endc

.end
