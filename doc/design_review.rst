Design review
=============

The plan of kavos was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner with real loads. Each fault that could be shown is listed below with the change it caused and the test or run that now covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - At 85 C the held output also carries about kT over the middle node and the output load. With 2 pF sampling capacitors and 40 fF of load the estimated SNR fell to 69.5 to 71.2 dB against the 70 dB row.
     - breaks snr
     - C1 = C2 = 4 pF, CX = 8 pF, 150 fF of output load a side. The noise estimate adds the hold network's own noise to the frozen kT/C, and resistors that only set a floating node's DC level are noiseless.
     - ``noise`` bench at every corner at 85 C, printing ``ktc_snr_db`` and ``hold_snr_db`` apart from ``snr_db``
   * - At ss, 1.62 V and -40 C a rail-driven transmission gate that passes VCM has both devices below threshold. B1 and B2 stop short of VCM by an amount that follows the previous D1.
     - breaks function, sfdr and settling at the slow corner
     - Every switch that passes VCM is a ``vcm_switch``, an nfet_01v8 whose gate is boosted to about VCM + VDD. Bodies stay at the rails.
     - ``vcm_ron`` bench (DC resistance at 0.9 V, every corner, at most 1 kOhm at ss_cold) by ``make blocks``; ``function`` and ``sfdr`` at ss_cold
   * - A settling bench with only full-scale steps cannot fail, because SS then closes with almost no voltage across it. Timing from the SS edge hid a further 1.3 ns.
     - the settling row could not fail
     - Steps of 5 mV, 50 mV and full scale of both signs, and 50 mV shifted the wrong way through cal_en. The error is timed from the clock edge that begins stack.
     - ``settle`` bench at ss_cold
   * - Judging the residue against 2 vd - 0.8 D1 counts a working stage as bad at 50 mV, because realistic G and S differ from 2 and 0.8 V.
     - breaks function_tt and function
     - The input is rebuilt as (r + D1 S)/G with G and S fitted from the run's own conversions, and nothing counts unless G lies in 1.6 to 2.1 and S in 0.5 to 0.9 V.
     - ``function`` bench at every corner, with 20 mV and 50 mV inputs
   * - The gain was estimated as 2 Cs/(Cs + Cout), which ignores that Cout is charged to the input during track. The middle node carries 80 to 145 fF, and S and the residue range were never estimated.
     - erodes the gain margin
     - G = 1 + k with k the stacked path gain, the middle node held to 150 fF, S about 0.68 V and a residue of about +/-0.85 V stated.
     - ``transfer`` bench at every corner, printing the gain of each half and ``shift_v``
   * - A comparator that resolves late in decide, or sits at mid-level, could be read differently by separate pos and neg registers, so both or neither close.
     - breaks the function on rare conversions
     - One flip-flop samples the decision. pos and neg are loaded from its two outputs half a period later, and pos against neg is one of the break-before-make pairs.
     - ``race`` bench of the sequencer and the phase drivers at ss_cold and ff_hot, stepping the sign edge across the clock edge in 10 ps steps, by ``make blocks``
   * - Three HD3 terms of -72, -74 and -76 dBc fold onto one bin and add as phasors to -64.3 dBc, short of the 70 dB typical aim.
     - erodes the SFDR margin
     - Each of the three terms is held to -80 dBc typical and -75 dBc at the worst corner.
     - ``sfdr`` bench prints ``hd3_dbc`` beside ``sfdr_db``
   * - A 500 MHz tracking pole and a flat Ron cannot both be had with the body at VSS, and neither bears on SFDR.
     - budget lines that cannot close
     - Both lines were replaced by the HD3 terms above.
     - ``sfdr`` bench at ss_cold
   * - CI needs about 15 to 17 sfdr-length runs, not one.
     - erodes the 30 minute CI target
     - The mismatch row takes 5 samples, faults aim at short benches, and the CPU time of each bench is measured. G and S stay on DC conversions.
     - ``make cpu`` at ss_cold, recorded in ``doc/cpu.md``, and the time of a whole CI run
   * - 13 to 18 flip-flops clocked at 160 MHz take 100 to 135 uW, more than the 90 uW once planned for the sequencer.
     - erodes the power margin
     - The sequencer's budget is 140 uW and the whole stage's 320 uW, against the 500 uW row.
     - ``sfdr`` bench prints ``power_mw`` at tt
