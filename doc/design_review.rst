Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases by hand and ran no simulation. The table keeps each fault they showed, the fix that the design carries, and the bench or run that covers it. A second reading of the plan added three cases (S1 to S3), which are kept at the end.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A shorted or misspaced comparator_core layout passes, because a configuration of kind models runs no DRC, LVS or extraction.
     - comparator_core has its own configuration of kind analog, and rolsar.toml takes its layout key.
     - signoff/comparator_core.toml (kind analog): DRC in the kit's KLayout deck, LVS against the core's schematic, extraction, and the core's own decision-time row. The planted layout fault (latch outputs routed to crossed shifter inputs) must fail its LVS. signoff/rolsar.toml simulates the extracted core in every bench that uses it.
   * - R2
     - high
     - With one shifter output the decision line is 1 throughout reset, so a decision of one sign gives no edge to time, and the logic cannot tell a late decision from a 1.
     - down_shifter gives dec_p and dec_n, both 1 in reset, and exactly one falls on a decision. sar_ctrl reads equal values as undecided. Long-L PMOS limit the reset current.
     - decide bench at +1 mV and -1 mV (decision_ns is the later of the two).
   * - R3
     - high
     - An NMOS StrongARM whose inputs sit near vdda - 0.3 V runs its pair at 2.4 V overdrive, with a first-phase gain of 0.8 and about 19 mV offset, 2.7 mV at the comparator input through A_0 = 6.9.
     - The latch tail is a current source from the bias, so the pair runs near 0.2 V overdrive.
     - offset_sigma at tt, ss_cold and ff_hot (30 samples each).
   * - R4
     - high
     - A_0 = 10 at tt falls to 6.9 at ff_hot, so the true offset sigma is 1.48 mV and the noise 120 uV.
     - A_0 is designed to at least 10 at ff_hot, and the true offset sigma to at most 1.15 mV.
     - noise and offset_sigma rows at ff_hot.
   * - R5
     - high
     - After a long idle at ss_cold the collectors float to about 2.4 V, and at the first turn-on Vce peaks at 1.58 to 1.65 V.
     - A keep-alive sink of about 0.2 uA on each collector. The vce bench starts from a DC state with the tail off.
     - vce_max at every corner.
   * - R6
     - medium
     - One sampling phase for top_switch and input_tg lets the lighter input_tg open first, with signal-dependent charge injection.
     - Four up_shifters (smp_top, smp_in, pre_en, lat). top_switch opens at r1 and input_tg at f1.
     - converter bench, sampling_order row (sample_order_ns, the time from top_switch opening to input_tg opening).
   * - R7
     - medium
     - The preamplifier outputs decay only through R_L C_L between decisions, so about 0.66 LSB remains at ss_cold and code 767 reads 768.
     - An equalising switch on the outputs and one on the collectors while the preamplifier is off, and the tail turns off at done. The collector switch was added when code 767 read 768 with the output switch alone.
     - carry_cases row (codes 255 and 767) in the converter bench.
   * - R8
     - medium
     - At 125 C with the slow HBT the base charge of a 50 ns on-time is 0.65 LSB.
     - Tail off at done. The model carries a base-charge term.
     - The model's base-charge term takes the pair's switched base current and the tail's on-time from a block deck at each corner (model/parameters.py), and model_agreement compares the model's codes with the transistors' at every corner. The converter at codes 12, 1012 and 767 ran once at 125 C with the slow HBT (doc/crossings.rst): 12 and 1012 read one code towards mid-scale, within the 1 LSB row.
   * - R9
     - medium
     - CI time was undercounted, and one large plate per bit would miss the perimeter term (25 LSB at the MSB).
     - CPU seconds per simulated microsecond measured first. One kit cap_cmim per bit with m = 2^i, checked against repeated units.
     - README (CPU time, CI wall time). dac_units bench (m against repeated units).
   * - R10
     - medium
     - pre_en high with floating top plates (late vdd, a stopped clock, an open reset value) drains the top plates until Vce exceeds 1.5 V.
     - Reset leaves the converter tracking with pre_en low. The up_shifter leakers hold that state without vdd.
     - shifter bench (outputs with vdd absent) and the power_up bench. The reset test is not built yet and stands in signoff/pending.
   * - R11
     - medium
     - Forced code 0 at full scale holds the top plates at 0.53 and 2.47 V for a whole test frame, reverse-biasing a base-emitter junction by 1.6 to 1.8 V.
     - Test mode returns to tracking at f2, and the test register resets to 512.
     - vce bench case with vbe_reverse_max_v.
   * - R12
     - medium
     - At ss, -40 C, vdd 1.08 V with vdda 3.63 V the up_shifter's PMOS is 1.7 times stronger against its NMOS than ss_cold proves.
     - Current-limited PMOS loads in the up_shifter.
     - up_shifter_delay row, at vdda 2.97 V and 3.63 V at every corner.
   * - S1
     - high
     - A clock that stops after f5 leaves pre_en high and the tail on while the top plates float. The emitter falls within about 1 ms and Vce reaches about 1.7 V.
     - clk_watch raises clk_lost after about 440 ns in either phase, and clk_lost resets sar_ctrl's sequencer to tracking.
     - clock_stop bench and its row clock_stop_vce, with the clock source stopped in either phase for 3 ms and every block on the path to the preamplifier as transistors. See C2.
   * - S2
     - high
     - Test mode at 125 C with a forced code far from the input (code 0, vinp = 1 V, vinn = 0) forward-biases a base-collector junction, so the decision can be wrong, and reverse-biases the other base-emitter junction by 1.5 V.
     - The decisions were right at every corner, but the reverse Vbe reached 1.516 V at ff_hot. A test frame now closes top_switch at f2, and closes the input switches and releases the drivers only at f3, so the top plates are held while the bottom plates move. This acts in test frames alone.
     - testmode bench, rows test_mode_full_scale and vbe_reverse_full_scale at every corner (extra frames of the code-256 and code-768 decks). 125 C with the slow HBT is one of the crossings (doc/crossings.rst).
   * - S3
     - medium
     - With vdd absent the sg13_lv PMOS of each bottom-plate driver sees 0 V on its gate, so vref reaches the bottom plates and the inputs, and its source-to-well junction feeds the dead vdd rail.
     - vref reaches each side's drivers through its own sg13_hv vref_switch, gated by vdd_ok, which a fifth up_shifter's leaker holds low while vdd is absent. The vref PMOS well sits on the rail.
     - power_up bench (vdda ahead of vdd, balanced and full-scale inputs) with the rows power_up_vref and power_up_input. See C1.

Review of the first cut and of the safe states
----------------------------------------------

The first cut was read as a designer reads it: leaf netlists, the levels above them, the benches, sar_ctrl, the waveforms of two conversions and the sign-off table of a clean-clone CI run. Five faults were shown with a failing case (D1 to D5). The plan then changed for a stopped clock, an absent vdd and forced codes far from the input, and a reviewer who had no part in it read the changed plan and the built netlists, and showed five more (C1 to C5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The bp_drivers were enabled from smp_in_n in the vdd domain, about one up_shifter delay before input_tg opened, so vref and the drivers fought the input source through closed switches at f1.
     - Break before make. Each cdac has a drive_enable cell, which enables its drivers only when smp_in_n is high, the input_tg NMOS gate has fallen below the TG's off level and its PMOS gate has risen past about 60% of vdda. Release still follows smp_in_n, ahead of the switches.
     - drive_gap row (converter bench, the gate waveforms of every conversion deck, every corner) and drive_gap_split row (shifter bench at vdda 2.97 V and 3.63 V, every corner). The converter bench prints input_charge_fc.
   * - D5
     - high
     - The preamplifier turned on at f1, and at each later falling edge, while the DAC was still slewing. It integrated the transient, overloaded and was still recovering when the latch fired, so an input 0.3 LSB below the threshold of code 512 read 512 at tt.
     - A settle timer in the preamp. Its node run rises about 7.8 ns after pre_en has risen and done has fallen, and the tail and both equalisers follow run, so the pair starts from balance once the DAC has settled. run falls within three gate delays of done.
     - threshold_512 row (inputs 0.25 LSB either side of the threshold of code 512, every corner). The thresholds of codes 256 and 768 were run once outside CI (`make thresholds`).
   * - D2
     - medium
     - The noise bench referred the preamplifier's output noise through A_0, although the latch fires before the preamplifier settles, so the estimate read low.
     - The noise bench takes the gain at the firing edge from its own transient, timed as the converter runs, and refers both the preamplifier and the latch noise through it.
     - noise row.
   * - D3
     - medium
     - The offset search brackets +-8.192 mV, and a sample beyond it would be reported at the bracket edge.
     - A search that ends at its bracket edge prints no figure and fails the run.
     - offset bench. Checked once with a 20 mV input offset, which failed the run as intended.
   * - D4
     - low
     - The noise bench copied the latch input-pair sizes into a replica.
     - The noise bench uses a second instance of the latch cell, held in its integration phase.
     - noise row.
   * - C1
     - high
     - With vdd absent, one vref rail shared by both sides joins vinp to vinn through the drivers' PMOS and the closed input_tg, about 0.43 mA at vinp = 1.0 V, vinn = 0 V. A power-up bench with both inputs at 0.5 V misses it.
     - One vref_switch and one rail a side.
     - power_up bench with a full-scale differential input beside the balanced one, rows power_up_vref and power_up_input at every corner.
   * - C2
     - high
     - A clock parked high is not safe either. The top plates float after r1 and the emitter keep-alive sink draws base current from them, so Vce passes 1.5 V after about 16 to 31 ms. A watch of the low phase alone misses it.
     - clk_watch has a capacitor for each phase and trips in either.
     - clock_stop bench, both phases, every corner (clock_stop_vce), and the clk_watch bench (trip time in each phase).
   * - C3
     - medium
     - A stop shorter than the trip leaves the tail on, and a long trip time lets a conversion drift by many LSB with valid set.
     - Trip after 0.2 to 1 us, and the datasheet requires a continuous 12 MHz clock during a conversion.
     - clk_watch bench, rows clk_watch_trip_min and clk_watch_trip_max at every corner, and clk_watch_running (no trip at 12 MHz with 40% and 60% duty).
   * - C4
     - medium
     - clk_lost used as rst_n would clear dout, test_cmp and the test register, so a tester that parks the clock after loading a code would then compare at 512.
     - clk_lost resets the sequencer alone. dout, test_cmp and the test register stay on rst_n.
     - clock_return deck (the first conversion after the return, row clock_return at tt). The logic bench and the reset test, which check that the registers survive a clk_lost pulse, are not built yet and stand in signoff/pending.
   * - C5
     - medium
     - Six whole-converter clock_stop decks and six forced-code decks would add about 54 CPU-minutes to CI.
     - The stopped-clock rows run on the clock path alone, the return of the clock is one deck a phase at tt, and codes 0 and 1023 are extra frames of the existing test-mode decks.
     - CI wall time in the README.
