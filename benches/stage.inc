* references through 10 ohm
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 10
Vhalf vhalf_source 0 {vhalf}
Rhalf vhalf_source vhalf 10

* input through 50 ohm a side
Rsp src_p inp 50
Rsn src_n inn 50

* clock, reset and calibration through standard cells
* Feed the bench's own drivers from a supply apart from the stage, so power_mw leaves them out.
Vdriver vdd_driver 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Xclkbuf clk_source 0 0 vdd_driver vdd_driver clk sky130_fd_sc_hd__clkbuf_4
Xrstbuf rst_source 0 0 vdd_driver vdd_driver rst_n sky130_fd_sc_hd__buf_2
Xcalbuf cal_source 0 0 vdd_driver vdd_driver cal_en sky130_fd_sc_hd__buf_2
Xcalsignbuf cal_sign_source 0 0 vdd_driver vdd_driver cal_sign sky130_fd_sc_hd__buf_2

* stage under test
Xdut inp inn outp outn vcm vhalf clk rst_n cal_en cal_sign sign ready vdd 0 kavos

* next stage: the SAR comparator, clock held low
Xsar outp outn 0 sar_q sar_qb vdd 0 strongarm

* 1 Tohm from every node to ground, at most 2 pA: without it ss_cold and ff_hot took two and four and a half times
* the Newton iterations of tt, as where a node is set by leakage alone; it moved S by at most 0.005 mV (doc/cpu.md)
.option rshunt=1e12
