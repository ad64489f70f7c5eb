* Non-overlapping phase generator gaps

.include spice/nonoverlap.spice

* supply
Vdd vdd 0 {vdd}

* sequencer outputs, two conversions of 50 ns
* The first conversion decides pos and the second neg. Edges are 100 ps and every output goes through a gate like the sequencer flops.
Vtrack track_src 0 pwl(0 {vdd} 18.75n {vdd} 18.85n 0 50n 0 50.1n {vdd} 68.75n {vdd} 68.85n 0 100n 0 100.1n {vdd})
Vdecide decide_src 0 pwl(0 0 18.75n 0 18.85n {vdd} 25n {vdd} 25.1n 0 68.75n 0 68.85n {vdd} 75n {vdd} 75.1n 0)
Vpos pos_src 0 pwl(0 0 28.125n 0 28.225n {vdd} 50n {vdd} 50.1n 0)
Vneg neg_src 0 pwl(0 0 78.125n 0 78.225n {vdd} 100n {vdd} 100.1n 0)
Vstack stack_src 0 pwl(0 0 31.25n 0 31.35n {vdd} 50n {vdd} 50.1n 0 81.25n 0 81.35n {vdd} 100n {vdd} 100.1n 0)
Xdrv_track track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
Xdrv_decide decide_src 0 0 vdd vdd decide sky130_fd_sc_hd__buf_2
Xdrv_pos pos_src 0 0 vdd vdd pos sky130_fd_sc_hd__buf_2
Xdrv_neg neg_src 0 0 vdd vdd neg sky130_fd_sc_hd__buf_2
Xdrv_stack stack_src 0 0 vdd vdd stack sky130_fd_sc_hd__buf_2

* device under test
Xdut 0 track decide pos neg stack trk trkb ref1 ref1b ref2 ref2b dpos dposb dneg dnegb ser serb strobe vdd 0 nonoverlap

* loads
Ctrk trk 0 350f
Ctrkb trkb 0 120f
Cstrobe strobe 0 30f
Cref1 ref1 0 60f
Cref1b ref1b 0 60f
Cser ser 0 60f
Cserb serb 0 60f
Cref2 ref2 0 60f
Cref2b ref2b 0 60f
Cdpos dpos 0 100f
Cdposb dposb 0 100f
Cdneg dneg 0 100f
Cdnegb dnegb 0 100f

.save v(vdd) v(trk) v(trkb) v(strobe) v(ref1) v(ref1b) v(ser) v(serb) v(ref2) v(ref2b) v(dpos) v(dposb) v(dneg) v(dnegb)

.control
tran 50p 105n
meas tran vdd_level avg v(vdd) from=0 to=1n
let half = vdd_level/2
let low = 0.1*vdd_level
let high = 0.9*vdd_level

* break-before-make gaps
meas tran t_trk_fall when v(trk)=$&half fall=1 from=18n
meas tran t_strobe_rise when v(strobe)=$&half rise=1 from=18n
meas tran t_strobe_fall when v(strobe)=$&half fall=1 from=24n
meas tran t_trk_rise when v(trk)=$&half rise=1 from=49n
meas tran t_ref1_fall when v(ref1)=$&half fall=1 from=31n
meas tran t_ser_rise when v(ser)=$&half rise=1 from=31n
meas tran t_ser_fall when v(ser)=$&half fall=1 from=49n
meas tran t_ref1_rise when v(ref1)=$&half rise=1 from=49n
meas tran t_ref2_fall_p when v(ref2)=$&half fall=1 from=28n
meas tran t_dpos_rise when v(dpos)=$&half rise=1 from=28n
meas tran t_dpos_fall when v(dpos)=$&half fall=1 from=49n
meas tran t_ref2_rise_p when v(ref2)=$&half rise=1 from=49n
meas tran t_ref2_fall_n when v(ref2)=$&half fall=1 from=78n
meas tran t_dneg_rise when v(dneg)=$&half rise=1 from=78n
meas tran t_dneg_fall when v(dneg)=$&half fall=1 from=99n
meas tran t_ref2_rise_n when v(ref2)=$&half rise=1 from=99n
let gap_trk_strobe_ps = (t_strobe_rise - t_trk_fall)*1e12
let gap_ref1_ser_ps = (t_ser_rise - t_ref1_fall)*1e12
let gap_ser_ref1_ps = (t_ref1_rise - t_ser_fall)*1e12
let gap_ref2_dpos_ps = (t_dpos_rise - t_ref2_fall_p)*1e12
let gap_dpos_ref2_ps = (t_ref2_rise_p - t_dpos_fall)*1e12
let gap_ref2_dneg_ps = (t_dneg_rise - t_ref2_fall_n)*1e12
let gap_dneg_ref2_ps = (t_ref2_rise_n - t_dneg_fall)*1e12
echo "gap_trk_strobe_ps = $&gap_trk_strobe_ps"
echo "gap_ref1_ser_ps = $&gap_ref1_ser_ps"
echo "gap_ser_ref1_ps = $&gap_ser_ref1_ps"
echo "gap_ref2_dpos_ps = $&gap_ref2_dpos_ps"
echo "gap_dpos_ref2_ps = $&gap_dpos_ref2_ps"
echo "gap_ref2_dneg_ps = $&gap_ref2_dneg_ps"
echo "gap_dneg_ref2_ps = $&gap_dneg_ref2_ps"

* The sequencer raises track 25 ns after decide falls, so this gap is left out of the minimum and maximum.
let gap_strobe_trk_ps = (t_trk_rise - t_strobe_fall)*1e12
echo "gap_strobe_trk_ps = $&gap_strobe_trk_ps"

* minimum and maximum
let gaps = vector(7)
let gaps[0] = gap_trk_strobe_ps
let gaps[1] = gap_ref1_ser_ps
let gaps[2] = gap_ser_ref1_ps
let gaps[3] = gap_ref2_dpos_ps
let gaps[4] = gap_dpos_ref2_ps
let gaps[5] = gap_ref2_dneg_ps
let gaps[6] = gap_dneg_ref2_ps
let gap_min_ps = minimum(gaps)
let gap_max_ps = maximum(gaps)
echo "gap_min_ps = $&gap_min_ps"
echo "gap_max_ps = $&gap_max_ps"

* complement skew at the first edge of each pair
meas tran t_trkb_rise when v(trkb)=$&half rise=1 from=18n
meas tran t_serb_fall when v(serb)=$&half fall=1 from=31n
meas tran t_ref1b_rise when v(ref1b)=$&half rise=1 from=31n
meas tran t_ref2b_rise when v(ref2b)=$&half rise=1 from=28n
meas tran t_dposb_fall when v(dposb)=$&half fall=1 from=28n
meas tran t_dnegb_fall when v(dnegb)=$&half fall=1 from=78n
let skews = vector(5)
let skews[0] = abs(t_trkb_rise - t_trk_fall)*1e12
let skews[1] = abs(t_serb_fall - t_ser_rise)*1e12
let skews[2] = abs(t_ref1b_rise - t_ref1_fall)*1e12
let skews[3] = abs(t_ref2b_rise - t_ref2_fall_p)*1e12
let skews[4] = abs(t_dposb_fall - t_dpos_rise)*1e12
let skews[5] = abs(t_dnegb_fall - t_dneg_rise)*1e12
let skew_max_ps = maximum(skews)
echo "skew_max_ps = $&skew_max_ps"

* slowest 10 to 90 percent edge
let edge_max_ps = 0
foreach node trk trkb strobe ref1 ref1b ser serb ref2 ref2b dpos dposb dneg dnegb
  meas tran t_rise_start when v($node)=$&low rise=1 from=1n
  meas tran t_rise_end when v($node)=$&high rise=1 from=1n
  meas tran t_fall_start when v($node)=$&high fall=1 from=1n
  meas tran t_fall_end when v($node)=$&low fall=1 from=1n
  let edge_rise = (t_rise_end - t_rise_start)*1e12
  let edge_fall = (t_fall_end - t_fall_start)*1e12
  echo "edge_$node = $&edge_rise $&edge_fall"
  if edge_rise > edge_max_ps
    let edge_max_ps = edge_rise
  end
  if edge_fall > edge_max_ps
    let edge_max_ps = edge_fall
  end
end
echo "edge_max_ps = $&edge_max_ps"

* dpos and dneg never high together
let both = (v(dpos) + v(dneg) - abs(v(dpos) - v(dneg)))/2
meas tran both_high max both from=1n
let both_high_mv = both_high*1000
echo "both_high_mv = $&both_high_mv"
.endc

.end
