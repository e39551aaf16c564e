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
     - shifter bench (outputs with vdd absent), the power_up bench and the reset test (no unknown output after reset).
   * - R10b
     - high
     - vdda rising mid-frame, vdd up, rst_n released: top plates stay near 0 V as vcasc rises; Vce exceeds 1.5 V.
     - Hold rst_n low while vdda rises.
     - Datasheet and README condition; no bench reads Vce while vdda rises.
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
     - clock_return deck (the first conversion after the return, row clock_return at tt), and the logic bench, whose clk_lost pulses must leave dout, test_cmp and the test register as they were (planted fault clk_lost_clears_results).
   * - C5
     - medium
     - Six whole-converter clock_stop decks and six forced-code decks would add about 54 CPU-minutes to CI.
     - The stopped-clock rows run on the clock path alone, the return of the clock is one deck a phase at tt, and codes 0 and 1023 are extra frames of the existing test-mode decks.
     - CI wall time in the README.

Review of the first release
---------------------------

The first release was read with a clean-clone CI run, the leaf netlists, the benches, the layout scripts with the extracted core, the model and the datasheet. The converter decks were run again with the clock's high time at 40% and 60% of the period, which the datasheet allows. The cases E1, E2, E6, L1 to L4 and A1 were closed in the next round of work, and their rows ran in the clean-clone CI run of commit af2e2dc: every one of them is met there but noise_margin, which is on the pending list with its figures. E3 to E5 and A2 to A4, on the power order, the reset release and the records, were closed in the round after, and their rows ran in the clean-clone CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - At 60% duty the pair conducted for almost none of its window from bit 7 on, and the centre of code 594 read 599 at ff_hot and 596 at tt. The tail node parked near vdda while off, and nbias sagged through a conversion.
     - A dump device parks the tail node just below its running level, each consumer of the bias has a decoupled leg of its own, and the stacked driver pull-downs cut the input leakage.
     - converter rows duty_limits (centres of codes 12, 594 and 1012 at 40% and 60%, every corner), late_thresholds (codes 595 and 13), last_bit_gain, tail_current and release_spread. The noise bench prints the delay from release to conduction at every bit.
   * - E2
     - high
     - The noise, offset and decide benches fired the latch once from an undisturbed bias with the MSB's timing, so they reported a gain that the later bits did not have.
     - The noise and offset benches fire a whole conversion sequence at 40% and 60% duty and take the gain, noise and offset at the last firing, the worse duty counting.
     - noise, noise_margin and offset_sigma rows; last_bit_gain compares the converter's last two bits with the noise bench's gain.
   * - E6
     - medium
     - At ff_hot the drivers' NMOS leakage pulled the vinn pin by 0.58 mV through the 1 kohm source while tracking, a sampled error that the model lacked.
     - The pull-down is a stack over an sg13_hv NMOS (54 nA to 3.2 nA a driver at 1.0 V), and the model takes the leakage measured at its corner.
     - model_exact (model_diff_lsb 0) at every corner; the model bench's leakage deck.
   * - L1
     - medium
     - Each base line ran 0.31 um from the opposite collector line in the npn array, 39.2 fF from inp to coln.
     - Bases strapped on one side of the array and collectors on the other, with a vss line at every row boundary: 0.54 fF from each base to its own collector and under 0.01 fF to the other.
     - Extracted coupling in the README and design notes (layout/coupling.py on the extraction).
   * - L2
     - high
     - The npn array's substrate ring had no metal tie.
     - The substrate ring is contacted all round and at every row and column boundary, with a metal grid joined to vss, and every dummy is shorted to it.
     - DRC and LVS in signoff/comparator_core.toml; layout plot.
   * - L3
     - medium
     - The latch's cross-coupled pairs gave regp more drain junction than regn, and no matched row had end dummies.
     - Each cross-coupled device has its two fingers around one shared drain, mirrored about the axis (0.76 and 1.10 um^2 on both sides), with end dummies on every matched row.
     - Extracted junctions in the design notes.
   * - L4
     - low
     - The preamp's output shield was a 0.7 um stub, though its comment said that a shield runs under outn.
     - The vss shield under outn spans the outputs' tracks, and the vcasc track over outp spans as far.
     - layout/preamp.tcl.
   * - A1
     - medium
     - The noise row took the latch's noise from the schematic latch with ideal 10 kohm loads.
     - The noise bench holds a second extracted comparator_core in its integration phase, with regp and regn tied by a noiseless 10 Mohm so that its operating point does not latch at ss_cold, and takes the latch's noise from it.
     - noise and noise_margin rows.
   * - E3
     - high
     - vdd up and vdda absent, vinp = 1.0 V and vinn = 0 through 1 kohm: the input drew 148 uA at tt and 296 uA at ff_hot while tracking (operating points). The input_tg PMOS well sat on the dead vdda rail, and drive_enable read the missing vdda as switches open and enabled the drivers.
     - drive_enable senses input_tg's gate on vdd, so a missing vdda reads as a closed switch and the drivers stay off. input_tg is an NMOS alone, since its PMOS conducted only above 1.3 V. The datasheet states the ratings for an unpowered vdda (no pin more than 0.3 V above it).
     - power_up rows vdda_absent_vref, vdda_absent_input (every pin at 0.3 V, tracking and converting) and vdda_absent_full_scale (vinp held at 1.0 V), every corner.
   * - E4
     - medium
     - vdd_ok rose at a vdd of 0.63 to 0.65 V at tt, where the drivers' PMOS still conduct: vref drove 69 uA into vinp at 0.65 V (a DC sweep). At ff_hot 22 drivers leaked 5.5 uA at vdd = 1.0 V, so no fixed threshold could serve.
     - Bits 9 and 8 have 30 um / 0.18 um PMOS and the other bits a smaller bp_driver_small, for about a sixth of the leakage in all. vdd_watch compares vdd with vref and raises vdd_ok near 1.03 V and drops it near 1.0 V, with a slow rise and a quick fall.
     - power_up rows ramp_vref and ramp_input (vdd and vdda rising and falling in either order and a vdd brown-out to 0.7 V, every corner), vdd_ok_rise, vdd_ok_rise_high and vdd_ok_fall; brown_out row at tt (the first conversion after a dip to 0.7 V).
   * - E5
     - medium
     - rst_n was released with no synchroniser, so a release inside the recovery window could leave the step counter partly cleared and start a partial frame with valid set. The constraints false-pathed the removal.
     - rst_n and the sequencer's reset from clk_lost are asserted asynchronously and released through two flops. The flow times recovery and removal.
     - logic bench (releases of rst_n and clk_lost from 1 ns to 1 ps either side of a rising edge, every frame checked whole), reset test, flow rows flow_recovery and flow_removal.
   * - A2
     - medium
     - The model's measurement code (bit weights by charge, timing, base current) and the deck runner's log checks had no tests.
     - Tests with known answers, both orders and garbled input. They found that the timing, base-current and driver figures took a NaN or a missing value quietly, which they now refuse.
     - tests/test_parameters.py, tests/test_whole_deck.py, tests/test_measure.py.
   * - A3
     - low
     - The pending row extraction_selft said 'tool:', though the layout carries no selft and signoff documents its extracted key for the project's own copy.
     - The row is gone. The datasheet still says that self-heating is off.
     - signoff/pending.
   * - A4
     - low
     - The datasheet said that every row ran at every corner, and gave a 358 ns trip time that no run made. This table still called the logic bench and the reset test unbuilt, a design note called S3 open, and the README's CI time was not reproduced.
     - The datasheet lists the rows run at tt alone, the lowest clock comes from the clk_watch rows of a named run, and the stale lines are corrected.
     - doc/datasheet.rst, README.md, this table and doc/design_notes.rst.

Space beside wide lines
-----------------------

A check of the drawn core against the kit's rule M2.e, outside the sign-off, showed the case below, which signoff's DRC had passed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - In the npn array each near collector line (0.4 um, metal2) ran 0.23 um from the emitter metal2 of the kit's npn13G2 cell (1.85 x 1.555 um), at each of the nine units under it in the eight inner rows: 72 places under M2.e's 0.24 um beside a line wider than 0.39 um. The kit's KLayout deck reports Mn.e only where the line beside the wide one is narrow, so signoff's DRC passed them.
     - The collector lines are drawn 1.25 and 2.45 um above each unit, 0.28 um from the emitter metal and still 1.2 um apart.
     - tests/test_wide_space.py: layout/wide_space.py finds no space under M1.e, M1.f, Mn.e or Mn.f on Metal1 to Metal5 of the built core, and finds the 72 places in a copy with the planted fault tests/faults/collector_line_near_emitter.patch. DRC and LVS in signoff/comparator_core.toml.
