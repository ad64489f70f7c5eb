* kavos stage top
.subckt kavos inp inn outp outn vcm vhalf clk rst_n cal_en cal_sign sign ready vdd vss

* sequencer and phase drivers
Xseq clk rst_n decision cal_en cal_sign idle track refresh decide pos neg stack ready sign vdd vss sequencer
Xphase idle track refresh decide pos neg stack trk trkb ref1 ref1b ref2 ref2b dpos dposb dneg dnegb ser serb strobe vdd vss nonoverlap

* sign comparator on the held sample
Xsign outp outn strobe decision decisionb vdd vss strongarm

* switched-capacitor core
Xcore inp inn outp outn vcm vhalf trk trkb ref1 ref1b ref2 ref2b dpos dposb dneg dnegb ser serb vdd vss kavos_core
.ends kavos
