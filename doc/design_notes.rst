Design notes
============

Each note is a failure met while building the converter, with the bench and corner that showed it, its cause and the fix. A figure before a fix comes from a `signoff sim` run of the named bench on the earlier netlists, and a figure after it from that bench's run in the CI runs that the README names, unless the note names another run. Figures are from the schematic up to the section on the drawn core, and from the extracted core after it.

DAC and level shifters
----------------------

top_switch margin
   At 16 um / 0.45 um the switch measured 260 ohm at ss_cold in the driver bench, 13% under the 300 ohm target. It was widened to 20 um, which gives 221 ohm.

up_shifter vdd-absent detector current
   With its pull-up gate on vss the detector drew 1.08 uA at ss_cold with vdda at 3.63 V. The gate now goes to vdd, so the pull-up is off in normal operation, and the detector draws 0.47 uA.

bp_driver with vref up and vdd absent
   In an operating point at tt with vdd at 0 V, one driver drew 1.16 mA from vref, most of it into the vdd rail through the source-to-well junction of the vref switch. The switch PMOS well was moved to vref, which removes the path into vdd and cuts the current to 0.43 mA. The PMOS still turns on, because the unpowered NAND holds its gate near 0 V, so vref still reaches the bottom plates. The vref switches, gated by vdd_ok, closed this case (S3 in the review table).

Driver load in the settling bench
   With the top plate floating the MSB driver sees only half of its capacitance, so the first driver bench read a tau of 0.33 ns at tt. A case with the whole MSB capacitance grounded was added, and it sets the figure (0.54 ns at tt, 0.65 ns at ss_cold).

Node names compared as strings in .control
   In the shifter and driver benches, ``if $name eq smp_in`` compared the values of saved nodes of those names at t = 0, not the strings, so the per-load delays of two shifters read the same. The benches now use uniform node names and no string comparison.

Comparator
----------

Slow latch outputs
   The first decide run at tt took 11.9 ns. The StrongARM outputs fell slowly through the current-limited tail, and the down_shifter pull-downs released only near their threshold. Two sg13_hv inverters a side now buffer the StrongARM outputs.

Down-shifter gate load
   The down_shifter still added about 4 ns, because its 0.3 um / 4 um PMOS loaded the internal node with about 18 fF. With 0.15 um / 1 um PMOS, 0.5 um pull-downs and smaller inverters the decide bench gives 3.4 to 3.8 ns over the three corners.

Floating emitter with the tail off
   In an operating point at every corner the emitter floated to 2.15 to 2.2 V with the tail off, set by switch leakage, so a forced code 0 would reverse-bias the low base by about 1.6 V before the tail came on. A 0.1 uA trickle sink (MKE, 0.5 um / 8 um) now holds the emitter down. It draws that current all the time.

Integration method in the vce bench
   At the return to tracking after a forced code 0, the vce bench stopped at tt with "timestep too small" in the npn13G2 units under trapezoidal integration. The bench uses gear integration with reltol = 1e-4. The circuit is unchanged.

Latch offset
   A latch-alone mismatch run at ff_hot gave 5.8 mV sigma with 2 um / 0.45 um cross-coupled devices, close to the 7 mV budget. The cross-coupled devices are now 4 um / 0.6 um and the input pair 16 um / 0.6 um, which gives 4.1 mV (12 samples). The larger devices slowed the decision, which a larger tail limiter (m = 8) recovered.

Preamplifier time constant
   An ac run at ss_cold gave a 24 ns time constant with 150 fF of load. The load is now 128 fF (cap_cmim 9.2 um square), which gives 21 ns and keeps A_0 C_L at 1.79 pF at ff_hot. At ss_cold the preamplifier still gets only about 1.9 time constants before the latch fires, against 2.3 in the plan.

Keep-alive current
   The keep-alive sink measured 0.12 uA at 0.5 um / 8 um. It is now 0.8 um / 8 um, which gives 0.18 to 0.21 uA over the corners.

Gain read in the noise bench
   The noise bench first read A_0 as 12.2 at tt, because the 1 Mohm hold resistors and the base input resistance attenuated the input. The gain is now taken from the top-plate differential.

Logic and co-simulation
-----------------------

d_cosim outputs before reset
   d_cosim drives every output to 0 at the operating point, until reset has acted on an edge. With rst_n low from t = 0 the switches stayed open and the drivers enabled until the first falling clock edge. The benches start rst_n high and pull it low at 1 ns, so the converter is tracking within 2 ns.

vlnggen library name
   vlnggen names its library after a .v source only, and leaves a hidden file called ``.so`` for .sv sources. The Makefile renames it, and the rename fails when the build has failed, so make stops.

Whole-converter benches
-----------------------

Analysis run twice
   ``ngspice -b`` on a deck with a .tran card and a .control section simulated the whole converter twice, and ``-r`` switches .meas off. The decks now run the analysis from .control in interactive mode and quit themselves.

Code 767 read 768
   The carry case at the centre of code 767 read 768 at tt and ss_cold (767 at ff_hot), while code 255 and the eight main inputs read exactly. Both carry cases meet the bit-8 trial 0.5 LSB below its threshold, but only 767 follows an MSB decided as 1, so the error was memory of the saturated MSB decision. The output equaliser cleared outp and outn, while the collectors kept the last decision. Two sg13_hv PMOS now short colp to coln while the preamplifier is off (MEQC1, MEQC2, gated like the output equaliser), and the 767 deck at tt reads 767. The carry cases now read exactly at every corner in CI. The new switches raised the 30-sample offset sigma at ff_hot from 1.02 to 1.14 mV (CI runs before and after the change), which sits at the 1.15 mV design target and under the 1.5 mV limit.

Metastable latch in the clock_stop bench
   The clock_stop bench first held an exactly balanced residue. With a coarse time step the simulated latch then never decided, so the stopped-high case kept the tail on and read the same 1.53 V as the stopped-low case at tt. A real latch always decides, so the bench now steps one bottom plate by 2 mV after the top plates open. Stopped high, the tail then turns off and Vce stays at 1.03 V at tt. The stopped-low figures did not move.

Reference tolerance
   reltol = 1e-4 made a conversion 1.75 times slower than the default with the same code at tt (594 in both), so the whole-converter decks keep the default.

Conversion timing
-----------------

These notes come from the second round of work, on the sequence within a bit. The figures before a fix are from `signoff sim` runs of the converter bench on the earlier netlists, and those after it from the runs named in the README.

Drivers enabled before the input switches open
   The bp_drivers were enabled from smp_in_n in the vdd domain, about one up_shifter delay before input_tg opened. In the conversion of the centre of code 12 at tt the first driver gate moved 1.5 ns before the input_tg gates had turned off, and 536 fC was drawn from an input while the top plates were open. Each cdac now has a drive_enable cell, which enables its drivers only when smp_in_n is high and both input_tg gates have passed their off levels. Release still follows smp_in_n, so the drivers let go before the switches close.

Break before make sensed too early
   The first drive_enable sensed the input_tg PMOS gate with an sg13_hv NMOS in its NAND stack. That device conducts once the gate passes about 0.7 V, early in the gate's rise, so at ff_hot with vdda at 2.97 V the drivers turned on 0.07 ns before the PMOS gate reached 90% of vdda. An sg13_hv inverter on vdda, ratioed to switch near 60% of vdda, now senses that gate. The PMOS gate is counted off at half of vdda, at least 0.49 V above the highest input, and the gap is 1.0 to 1.5 ns at the split supplies.

Charge drawn from the input
   With break before make, about 140 to 300 fC still leaves an input per conversion, depending on the input level. By estimate this is mostly the channel charge of the eleven input_tg NMOS as they open (about 25 fC each at mid-scale, about half of it towards the input), which no driver timing removes.

Preamplifier integrating the DAC transient
   The tail was steered into the pair at each falling edge, while the DAC was still slewing. An input 0.25 LSB below the threshold of code 512 read 512 at tt. A settle timer in the preamp now holds the tail off and both equalisers on until its node run rises, a ramp time after pre_en has risen and done has fallen. The pair starts about 10 to 11 ns after each falling edge, after the MSB residue has settled within 0.1 LSB (7.6 ns at tt), and integrates for about 32 ns.

Crossing current in the settle timer
   The first timer drove run from a 1 um / 0.45 um PMOS, which conducted with the NMOS for several nanoseconds while the ramp fell slowly through the inverter's threshold. The converter drew 4.8 uA more from vdda than before the timer (163 uW against 147 uW at tt). A 0.5 um / 2 um PMOS now limits that current, and the ramp capacitor went from 31 fF to 14 fF to keep the delay near 8 ns. The decide bench's vdda charge over one integration fell from 500 fC to 310 fC at tt.

Noise referred through A_0
   The noise bench referred the preamplifier's output noise through A_0 from an .ac run, but the pair now integrates for only about 32 ns before the latch fires, where its gain is 0.71 to 0.79 of A_0. The bench now takes the gain at the firing edge from its own transient, timed as the converter runs, so noise_uv went from 46.4, 32.9 and 68.8 uV to about 62, 46 and 88 uV at tt, ss_cold and ff_hot.

Latch noise at its balanced operating point
   Held with lat high at its balanced operating point, the latch cell sits with its input pair in deep triode (xp near 1.05 V at tt), and its input noise read 24 to 35 mV. The noise bench now holds a second latch instance in its integration phase with noiseless 10 kohm loads on xp and xn, which stand in for the capacitance they discharge. With the same band and bias it agrees with the earlier replica of the input pair within 0.3%.

nbias loaded by the noise bench's latch
   The held latch first shared nbias with the comparator and deepened its dip at firing (0.776 V against 0.786 V at tt), which moved the gain at firing from 11.28 to 9.91. The held latch now has its own bias source at the level that nbias has at firing.

Offset search at its bracket edge
   The offset search halves +-8.192 mV nine times, and a sample beyond the bracket would have been reported at its edge. A search that ends at an edge now prints no figure and fails the run. A copy of the bench with a 20 mV input offset was run once at tt and failed as intended.

Thresholds of codes 256 and 768
   `make thresholds` ran inputs 0.25 LSB either side of the thresholds of codes 256 and 768 outside CI, at tt, ss_cold and ff_hot, once after the settle timer and again after the safe-state blocks. All twelve converted to their own codes (255 and 256, 767 and 768) both times. Before the settle timer was added, only code 512 had been run this close to a threshold.

Offset with the shorter integration
   The pair now integrates for about 32 ns instead of about 40 ns, so the latch's offset is divided by a smaller gain. The 30-sample offset sigma at ff_hot moved from 1.14 mV to 1.16 mV (CI runs before and after), just above the 1.15 mV design target and under the 1.5 mV limit.

Safe states
-----------

These notes come from the third round of work: the clock watch, the reference switches and the forced full-scale codes.

clk_watch trip time at ss_cold
   The first clk_watch tripped when a PMOS current comparator started to conduct, at vdd - |Vtp|, so the capacitor swing was 0.49 V at ss_cold and 0.29 V at ff_hot, and its narrow 0.3 um / 24 um sink moved from 15.8 to 26 nA over the corners. The trip time ran from 367 ns (ff_hot) to 1148 ns (ss_cold), over the 1 us limit. A long-L inverter that switches near 0.4 V at every corner, and a 1 um / 20 um sink (86 to 106 nA), give 438 to 451 ns.

clk_watch reset switch leakage
   The first reset switch was an sg13_lv PMOS of 0.3 um / 0.5 um, which leaked 615 pA at ff_hot against the 26 nA sink, a margin of 43. An sg13_hv PMOS and a sink four times stronger raise the margin to 917 at ff_hot.

clk_watch release at ss_cold
   With a 0.3 um / 0.45 um sg13_hv reset switch, clk_lost took 25 ns to fall after the clock returned at ss_cold, only 8 ns inside the shortest phase. The switch is now 1 um / 0.45 um, and release takes 11.7 ns.

Sequencer reset at time zero in co-simulation
   clk_lost is high at the operating point, because one of the watch's capacitors is always discharged at DC. The sequencer's asynchronous reset was then low from the start and never had a falling edge, and Verilator applies an asynchronous reset only on its edge or at a clock edge. In the first clock_stop deck the falling-edge flops kept their initial zeros, so the top plates were never reset to vcm and sat near 0.95 V, and Vce read 1.74 V at ss_cold. The logic model is now built with Verilator's --x-initial-edge, so the reset acts at time zero as the level-sensitive reset of the real flops would. The circuit is unchanged.

Node differences in measures
   ngspice cannot measure ``max v(a,b)``, and ``max par('v(a)-v(b)')`` fails in a deck with a .save list, because the node it creates is not saved. The clock_stop and testmode benches read the waveforms back instead and take the difference in measure.largest_difference, which has its own tests.

Reverse Vbe with a forced full-scale code
   With code 0 forced against vinp = 1.0 V and vinn = 0 V, the reverse base-emitter voltage reached 1.516 V at ff_hot, over the 1.5 V limit. After the decision the tail is off and the emitter drifts up behind the high top plate (1.25 V to 1.39 V of reverse bias by f2), and at f2 the bottom plates returned to the input while the top plates still floated, which kicked them apart by another 0.12 V. A test frame now closes top_switch at f2 and closes the input switches and releases the drivers only at f3, so the bottom plates move while the top plates are held at vcm. The reverse Vbe is now 1.390 V at ff_hot. Normal conversions are unchanged.

vref_switch gate kicked by the drivers
   A driver step couples into the gate of the 320 um vref_switch through its own capacitance, and the up_shifter that drives vdd_ok pulls the gate back only slowly. The MSB's 0.1 LSB settling at ss_cold went from 7.31 ns without the switch to 8.20 ns, where an ideal 6.5 ohm resistor gives 7.44 ns. A 1 pF cap_cmim from the gate to vss inside the cell holds it, and the settling is 7.62 ns.

Input current with vdd absent
   With the reference switches open, vref carries at most 15 nA, but an input still draws 0.60 uA at ff_hot with a full-scale input (vinp at 1.0 V). Almost all of it is subthreshold leakage of the eleven sg13_lv NMOS pull-downs of the P side's drivers, whose gates sit at 0 V, with 1.0 V across them. It meets the 1 uA row, with little margin. The same leakage flows while the converter tracks, through the 1 kohm source and input_tg, which by estimate moves a full-scale sample by about 0.4 LSB at ff_hot. This was not simulated on its own, and the code-centred inputs of the converter bench still convert exactly at ff_hot.

power_up bench convergence
   The full-scale case first stalled when vdd rose, because the bench held every sar_ctrl output low, which opened top_switch and input_tg and forced code 0 onto a full-scale input (top plates at 0.54 V and 2.46 V). smp_top and smp_in now come from a tie-high cell on vdd, as sar_ctrl's reset state gives them. At ss_cold no operating point was found with vdda up and every vdd node floating, and at ff_hot the transient stalled while the pins rose with vdda. vdda now ramps from 0 V over 10 us, then the pins from 10 to 20 us, and vdd rises over 100 us. These are bench changes only.

power_up bench at the crossings
   At ff_hot_low_supply and ss_cold_split the power_up bench stopped with "timestep too small" in the preamplifier's npn13G2, at the vdda ramp and where vdd rises. Holding the time step to 0.2 us (from 1 us) let it converge at every corner and crossing, and the figures at the sign-off corners did not move. When the array's collector lines moved for M2.e (Collector lines close to the emitter metal, below), the extraction changed by a few fF, and at ss_cold both vdda-first cases stopped at 2.2 us, as vdda rose through 0.65 V. Where the step collapses is that sensitive to the netlist, so the step is now held to 0.1 us: in ``signoff sim signoff/rolsar.toml power_up --corner tt,ss_cold,ff_hot`` every case ran to its end at the three corners, with the figures that the README gives to their printed digits. The crossings were not run again with it.

Full-scale codes at 125 C with the slow HBT
   At the tt_hot_slow_hbt crossing the centres of codes 12 and 1012 converted to 13 and 1011. This meets the 1 LSB of the DC row with no margin, and it is the direction of both the base charge and the drivers' NMOS leakage. doc/crossings.rst keeps the figures.

Power order, supply ramps and the leaf sheets
---------------------------------------------

These notes come from the round of work on either power-up order, the supply ramps, the synchronised reset release and the leaf schematics drawn as wired sheets. Figures before a fix come from hand-run decks or `signoff sim` runs on the earlier netlists at the corner named.

Drivers enabled with vdda absent
   With vdd up and vdda at 0 V, drive_enable's inverter on input_tg's PMOS gate ran on vdda, so it read the dead rail as an open switch and enabled the drivers, and a full-scale input forward-biased the input_tg PMOS well into the vdda rail (148 uA at tt while tracking, in the review's operating points). The inverter now runs on vdd, so a low tg_p reads as closed and the drivers stay off until vdda is up and the shifter has opened the switch. input_tg lost its PMOS, which conducted only above about 1.3 V, far above the 1.0 V input, so no input meets a well on vdda. With every pin at 0.3 V the inputs then draw 16 pA and vref 51 pA at tt, tracking and converting, and 2.1 nA and 1.5 nA at ff_hot (power_up bench).

Drivers leaking from vref while vdd is low
   A DC sweep of vdd with 22 disabled bp_drivers (24 um / 0.13 um PMOS, vref 1.0 V, plates at 0 V) gave 5.5 uA at vdd = 1.0 V and 1.2 uA at 1.08 V at ff_hot, so no threshold inside the operating range could keep vref under 1 uA through a ramp. Bits 9 and 8 now have 30 um / 0.18 um PMOS (the same on-resistance, half the leakage), and bits 7 to 0 and the dummy a bp_driver_small with 6 um / 0.18 um PMOS and a 6 um over 20 um NMOS stack, about 0.5 ns on bit 7. One side's eleven drivers then leak 0.66 uA at vdd = 0.98 V and 0.44 uA at 1.0 V at ff_hot.

vdd_ok from a fixed threshold
   The fifth up_shifter raised vdd_ok at a vdd of 0.63 V at tt, where the drivers' PMOS still conduct. vdd_ok now comes from vdd_watch, a self-biased comparator of vdd against vref with a 5 um / 4 um input pair, ANDed with that up_shifter's output, which still holds it low while vdd is absent. In DC sweeps it rises at 1.019 to 1.029 V and falls at 0.999 to 1.001 V over the three corners.

vdd_watch gain stage at ff_hot
   The first gain stage was a ratioed inverter on the comparator's output, which swings only from 0 V to the tail node, 2.2 V at ff_hot. It never switched at ff_hot. A common-source NMOS with a long-L load, which trips near 0.8 V, replaced it.

Reference switch charge at the vdd_ok edges
   With a fast vdd_ok, closing the reference switches drew 125 uA from vref for a few nanoseconds as the rails charged, and opening them 428 uA, about 2 pC each. The power_up bench's npn13G2 stalled at those edges at tt and ss_cold. vdd_ok now rises through a 0.15 um / 4 um PMOS, about 2 us to 90%, and falls through a 0.3 um / 1 um NMOS, about 100 ns. The bench reads each pin's current through a 5 us meter, so the switch edges count at their charge, and it prints the raw peaks beside the rows.

vdd_ok too late after a brown-out
   The first brown_out deck read the frame right after vdd returned, while vdd_ok was still rising, and it read 1023 for the centre of code 594. The deck now reads the first frame that starts 3 us after the dip and checks that vdd_ok reached 90% of vdda before that frame sampled. The datasheet gives the recovery time.

Stalls as a supply reaches 0 V
   With both supplies falling to 0 V the power_up bench stopped with "timestep too small" in the npn13G2 and in the up_shifters' leaker nodes. Every node now has a 1 Tohm shunt, gmin is 1e-10, reltol is the default, and each case stops 1 us before its last supply reaches 0 V.

Reset synchroniser and the first frame
   With rst_n and clk_lost released through two-flop synchronisers, the first converter deck read code 0 for the centre of code 594, with nine firings instead of ten. clk_lost is high at the operating point and falls about 17 ns after the first rising clock edge, so the sequencer was released one period later than the benches assumed. The decks now start frame 0 at rising edge 2 and release rst_n at 5 ns, which makes every whole-converter deck one period (83.3 ns) longer.

Code 12 at 125 C with the slow HBT
   In the crossings run of ca72401 the centre of code 12 converted to 13 at tt_hot_slow_hbt, at 50% and at 60% duty, while 594 and 1012 converted exactly there and all six centres did at ff_hot_low_supply. Base charge and the drivers' leakage while tracking both move a sample near zero scale upwards at 125 C. It meets the DC row's 1 LSB but not the 0 LSB of the duty_limits row, which CI judges at the three corners only. It is not fixed, and doc/crossings.rst records it.

power_up stalls at two crossings
   The power_up bench still stopped with "timestep too small" in the npn13G2 at ss_cold_fast_passives and tt_hot_slow_hbt, in the vdda-first balanced case, as the reference switches opened in the brown-out. The bench gives no figure for a case that stops short, so those figures are missing at those crossings. At the three sign-off corners every case ran in CI.

Global rails in the wired sheets
   The first wired preamp used xschem's vdd and gnd symbols for the rails, and its netlist gained ``.GLOBAL vdd`` and ``.GLOBAL vss``, which would have joined every subcircuit's supply by name, whatever its ports. The rails are plain wires ending in an iopin or a lab_pin.

Wired sheets against the written ones
   The twelve leaves were redrawn as wired sheets. xschem's netlists of the new sheets were compared with those of the old sheets device by device (model, parameters and the nodes of every instance, and the port order): preamp 97 devices, latch 24, down_shifter 8, bias 28, cap_array 23, bp_driver 15, drive_enable 18, vref_switch 3, input_tg 2, top_switch 1, up_shifter 23 and clk_watch 28, all the same. The vector units QP[32:1] and QN[32:1] netlist as XQP[32] to XQP[1], which were matched with the old XQP32 to XQP1, and LVS of comparator_core matched. The planted faults on bias.sch and cap_array.sch change the same single device as before. The power-order changes above were made after this comparison, on the wired sheets.

Layout of the comparator core
-----------------------------

These notes come from drawing preamp, latch and down_shifter in Magic (layout/*.tcl). Each cell was checked on its own against the kit's KLayout deck and signoff's LVS before the core was assembled.

Cell named by its path
   Saving the npn array as ``save $out/npn_array`` made the GDS cell name the whole path. The script now changes into the output folder and saves by name.

rppd without its bends
   Magic's rppd generator ignored b = 3 and drew one straight 96 um bar. The kit's PCell, run in KLayout batch mode (layout/rppd_pcell.py) and read into Magic read-only, gives the four-segment resistor with its EXTBlock, so the GDS needs no fix-up.

Outputs shorted to the supplies
   The first LVS of the preamp found outp, outn, vdda and vss joined. Diffusion stubs on Metal4 from the NMOS row and the PMOS row overlapped where the rows shared x, and so did Metal4 landing pads. The PMOS row now starts clear of the NMOS row, and each drop moves sideways on Metal5 until its landing is free.

Capacitor top plates open
   A 0.42 um TopVia1 area was too small for Magic to place a cut, so no TopVia1 reached the GDS and CLP, CLN and CR were open. A 0.9 um area gives the cut.

Minimum metal area and notches
   The first preamp had 29 Metal2 and 56 Metal3 minimum-area errors at the 0.2 x 0.42 um via pads and at unused gate contacts, and 64 Metal1 notch errors where a 0.30 um base stub met a 0.34 um via pad. The pads were widened away from the gates, each unused gate contact got a small Metal2 patch, and the base stubs are as wide as the pads.

Collector coupling in the npn array
   The first extraction had 95 fF between colp and coln. Spreading the collector and base lines and reordering the tracks cut it to 38 fF. The array's seven row boundaries paired coln with inp four times and colp with inn three times, and one extra colp line in the bottom dummy row balances the two.

Latch-up spacing in the latch
   The latch's only substrate tie ran along its bottom edge, so its NMOS inverter row, about 24 um up, was more than 20 um from a tie (LU.b, three errors). Tie bars up both sides, with Metal1 running 0.05 um past their end contacts (M1.c1), clear it.

Well tie too close to the well's end
   The down_shifter's vdd well tie ran within 0.2 um of the well's ends, where 0.24 um is needed (NW.e). The tie was shortened.

Thick-oxide marker hint lost
   Magic 8.3.629 saves a MASKHINTS_THKOX property as an empty string in the .mag, and signoff rebuilds the GDS from the .mag, so a drawn marker hint is lost. The scripts let the marker grow from the sg13_hv diffusions instead, and keep the sg13_lv devices of the down_shifter at least 1.7 um from it.

Unequal wiring on the latch's two sides
   The common-centroid input pair first left regp with 15.7 fF of wiring and regn with 13.9 fF, because the stacked tracks put xn, src and vdda beside only one net of each pair. Mirrored track spans and a reordered stack give 15.7 and 15.3 fF.

Self-heating back on in the extraction
   The extracted core's npn13G2 instances carry only nx=1, so the kit's default self-heating came back. With it the noise bench's operating point failed at ss_cold and ff_hot, stalling in the 36 dummies, which carry no current. The build now takes signoff's extraction of the core (layout/extract.toml) and puts selft=0 back on every npn13G2, as the schematic has it, and both configurations point the core at that copy. At 125 nA a unit the self-heating is far below 1 K.

Bias of the core's own row
   The core's configuration judges only drawn cells, so a decide bench with the schematic bias block failed there ("bias has no layout yet"). Its decide_core bench biases the core from kit devices set up as the bias block sets them.

The circuit fault follows the drawn core
   The planted cascode fault tied the preamplifier's cascode gates to vdda in its schematic, but the benches now simulate the extracted layout, so that change would no longer reach them. The circuit fault is now the same slip one level up: the bias block's shift resistor returns to vdda instead of vcm. vce_max catches it at ff_hot (1.68 V).

Model and tester
----------------

These notes come from building the error and noise model (model/), its parameters from block decks (model/parameters.py) and the tester's procedure (tester/).

Charge lost by .meas integ
   The first bit-weight deck integrated each vcm source's current with .meas integ, and bit 0 read 4.8 fF on one side and 7.9 fF on the other against 6.32 fF. The same currents integrated on ngspice's own time points from the waveform file give 6.316 and 6.322 fF, so the charges are now taken from the waveforms.

Base current during the bit steps
   With the tail off, a large bit step left the preamplifier's emitter high, draining only through its keep-alive sink, and charge flowed through both bases for hundreds of nanoseconds, a 20 fC error on the MSB. The bits are now stepped with the tail on, and the steady base current is measured and taken off.

Top-plate capacitance with the pair amplifying
   Measured with the tail on, the two sides' top-plate capacitances read 6.89 and 7.01 pF, from Miller charge through the layout's input-to-output coupling. They are now measured right after the operating point with the tail off, as while the DAC settles, and read 6.897 and 6.884 pF at tt.

A bench that shadowed the model
   The model bench was first called benches/model.py, and the tests, which put benches/ on the import path, then imported it instead of the model package. It is now benches/model_bench.py.

Tester bracket
   The tester's threshold search first bracketed each threshold within 8 LSB of its ideal value. With bit 8 drawn at half its units (the planted model fault) the threshold of code 64 lay outside, and the model bench stopped before its SNDR could be judged. The search now brackets the input range itself, as a tester's source would, and reports whatever weight it finds.

Codes one high at ff_hot on the extracted core
   With the extracted core, the converter bench at ff_hot read codes 12, 150, 290, 430, 594 and the carry case 255 one code high, while 734, 874, 1012 and 767 read exactly and the quarter-LSB cases at code 512 converted right. On the schematic core every one read exactly. The model, with parameters simulated at ff_hot on the same extracted core, reads the eight main inputs exactly, so model_diff_lsb is 1 there. dc_inputs, carry_cases and model_agreement are met at their 1 LSB limit. The code-12 deck of the CI run shows where it comes from. Against the residues that the input and the trial codes give (0.97 of the input-referred values), the top-plate residue at each firing edge is 0.4 mV high at bit 3, 0.7 mV at bit 2 and 0.8 to 0.9 mV at bits 1 and 0, so the LSB decision meets -0.15 mV where -0.95 mV was due, and decides 1. The error grows with each decision of a large negative residue, which is how base charge and charge coupled from the switching collectors would build up. The model's base-charge term gives about 0.36 mV over those decisions, half of what is seen, and the extracted array couples each base line to the opposite collector by 39 fF. Shielding the base lines from the collector lines in the array, and a model term for that coupling, are the next steps. The drivers' NMOS leakage during tracking, which the model also lacks, would move a full-scale sample the same way.

Settle timer slower on the extracted core
   On the schematic the pair was released 10 to 11 ns after each falling edge. On the extracted core it is released 14.6 ns after f1 and about 18 ns after the later falling edges at tt (converter bench, input 0.25 LSB below the threshold of code 512), because the drawn ramp and run nodes carry 21 and 23 fF of wiring against the schematic's 3 and 5 fF estimates. The pair then integrates for about 25 ns instead of 32 ns, which is part of why the noise estimate rose from 88 to 95 uV at ff_hot. Every row still holds. The fix is a smaller ramp capacitor (CR), since the drawn ramp wiring now supplies most of the capacitance it was sized for, and it needs the core drawn again.

Offset estimates on the extracted core
   The 30-sample offset sigma went from 0.83, 0.61 and 1.16 mV on the schematic to 0.65, 0.48 and 0.93 mV on the extracted core. The extraction splits and orders the devices differently, so each seeded sample draws a different set of device mismatches, and a 30-sample estimate scatters by about 13%. The fall was not investigated further.

Input leakage while tracking
   While the converter tracks, the bottom-plate drivers are in high impedance with the gates of their sg13_lv NMOS pull-downs at 0 V, and at ff_hot those pull-downs leak from the bottom plates. The current flows through input_tg and the 1 kohm source, so each input was sampled below its source level, and the model had no such term. The model now has a leakage deck (model/parameters.py), which holds the input of one tracking DAC side at 0 to 1.0 V in 10 mV steps and reads the current drawn. At ff_hot the side draws 590 nA at 1.0 V and 356 nA at 0.5 V, while at 0 V its drivers' PMOS push 40 nA into the pin. A copy of the side behind 1 kohm in the same deck puts its pin 0.59 mV below the source at 1.0 V and 40 uV above it at 0 V, so the leakage pulls both ends of the range towards mid-scale. The model samples v_in - R_s I_leak(v_in) on each input with R_s = 1 kohm, the datasheet's source, and the deck fails when the copy's pin does not move by that amount. The centres of codes 12 and 1012 now reach the top plates 0.55 mV above and 0.56 mV below their earlier levels, 0.29 LSB at the input. At tt the side draws 1.1 nA at 1.0 V. In `signoff sim` runs at ff_hot on the schematic core, the converter bench's eight code-centred inputs (ROLSAR_CASES) converted to their own codes, and the model gives the same codes with parameters from the model bench at that corner. The bottom plates sit a further 21 uV below the pin at 1.0 V, across input_tg, which the model leaves out. These figures were taken with the single 8 um sg13_lv pull-down. The stacked pull-down that followed (note "Input leakage through the drivers" below) leaks about 17 times less, and the deck measures whatever the drivers leak at its corner.

Both duty limits
----------------

These notes come from holding every bit at 40% and 60% clock duty. Unless a note names another run, its figures come from scratch runs of the converter bench on the schematic core (`signoff sim ... converter --schematic`, a few decks chosen with ROLSAR_CASES).

Codes one high at ff_hot, the cause
   The first release read six code-centred inputs one code high at ff_hot, and at 60% duty the centre of code 594 read 599. The code-12 and code-594 decks of the first release were run again at ff_hot on its extracted core, with its clock at 50% and 60% duty, with nbias held by an ideal source at 0.706 V, with the tail's off switches driven from an ideal level of 1.5 V (so that the tail node parks near its running level), and with both:

   .. list-table::
      :header-rows: 1

      * - Deck
        - As built
        - nbias held
        - Tail parked
        - Both
      * - code 12, 50%
        - 13
        - 13
        - 13
        - 13
      * - code 12, 60%
        - 17
        - 13
        - 13
        - 13
      * - code 594, 50%
        - 595
        - 594
        - 594
        - 594
      * - code 594, 60%
        - 599
        - 595
        - 595
        - 594

   The sagging bias and the tail node's slew from near vdda together cause the 60% failures and the one-code error at code 594. They do not explain code 12, which still read 13 with both removed. At the sampling instant of the code-12 deck the vinn pin sat 0.58 mV below its source while vinp was within 0.01 mV, which is the bottom-plate drivers' NMOS leakage through the 1 kohm source (next note). The rest, about 0.35 mV at the last bit, is of the size of the model's base-charge term over the six large negative residues, and was not separated further. The note "Codes one high at ff_hot on the extracted core" above blamed the array's base-to-collector coupling, and this experiment does not support that as the main cause.

Input leakage through the drivers
   At ff_hot each bp_driver's 8 um sg13_lv pull-down leaked 54 nA with a bottom plate at 1.0 V while the converter tracked, 0.59 uA a side. A stack of the 24 um sg13_lv switch over an 80 um / 0.45 um sg13_hv NMOS leaks 3.2 nA and has 113 ohm at ss_cold (105 ohm before). driver_tau_ns stayed at 0.687 ns at ss_cold. The gate drivers were widened for the 110 fF of switch gates. With the new drivers the centres of codes 12 and 1012 convert exactly at ff_hot at 40% duty, where they read 13 and 1011 with the old ones.

Tail node parked at vdda
   The tail's off switches pulled the tail node to vdda less a threshold, about 2.3 V, and on each release 8 uA had to slew it to about 0.9 V before the pair conducted. The off switches are replaced by one dump device from vdda whose gate is at vcm while run is low and at vss while it is high. The tail then parks 0.13 V (ss_cold) to 0.22 V (ff_hot) below its running level (operating points of the preamp with the tail dumped and running), so the pair conducts as soon as run rises. At 60% duty and ff_hot the gain at firing of the last two bits went from 1.4 to 2.1 to 8.9.

One bias node for every consumer
   nbias fed the tail, the latch limiter, the ramp sink and the keep-alive sinks through 100 kohm against 0.6 pF, and every switching drain kicked it. It sagged from 0.706 to 0.670 V over a conversion at ff_hot and 60% duty, and the settle timer's release crept from 15.5 to 21 ns. Each consumer now has a 2 uA diode leg of its own from a PMOS mirror, with its own cap_cmim to vss. On the schematic core at ff_hot and 60% duty the release then came 8.5 ns after each falling edge, with a spread of 0.59 ns over the ten bits (7.9 ns at the MSB), and the tail current moved by about 1% while the pair conducted. A dip of about 4% at each firing falls after the decision, while the tail turns off.

Tail current dip at release
   With a 0.94 pF decoupling cap on the tail's leg the probe current dipped by 2.1% at the instant of each release at ss_cold and 40% duty, where the tail node is switched from the dump to the pair. The tail's cap is now 1.8 pF.

Noise at the last bit
   Taken at the last firing of a conversion sequence at 60% duty, the gain at firing at ff_hot is about 7.5 against an A_0 of 11.3, and the noise estimate is about 103 uV (preamplifier 96 uV, latch 38 uV), over the 80 uV project row and the 100 uV stretch. The pair integrates for about 21 ns there, and for a single-pole preamplifier released from balance the input-referred noise at a fixed integration time t falls only with gm t, whatever the load. Three attempts were recorded with `signoff sim signoff/rolsar.toml noise --corner ff_hot --schematic`:

   - The tail parked and each bias consumer on its own leg: 102.7 uV.
   - The keep-alive sinks raised from about 0.2 to 2 uA, so that the cascodes stay biased while the tail is off and the collectors need not slew at release: the release-to-conduction delay fell from 8.4 to 5.7 ns, the gain at firing did not move (7.51), and the sinks' own noise raised the estimate to 110.1 uV.
   - A 12 uA tail (MT with six units): 80.7 uV, with a gain at firing of 11.4. In the converter at ff_hot (schematic core) the input 0.25 LSB below the threshold of code 13 then read 13, and the centre of code 1012 at 40% duty read 1011, because the base charge of the large early residues grows with the tail current times the integration time, as the noise falls with it.

   The 8 uA tail is kept, and the row stays open with its figure. A tail current that is small for the large residues of the early bits and large for the last bits, or an integration window that does not grow with the low phase at 40% duty, would separate the two.

Output common mode kicked above vdda
   When lat falls, the latch's input-pair drains jump to vdda and kick both preamplifier outputs up through the pair's gate capacitance, to 3.53 to 3.64 V at tt and 4.07 V at ff_hot (noise bench on the schematic core). The equalisers only short the outputs to each other, so the outputs then started each integration 0.2 to 0.4 V above their rest level, and the common mode took 12 to 16 ns after release to fall by a tenth of its settled drop. Two PMOS (MRSP, MRSN) now hold each output at vdda while run is low, and the delay is about 8 ns at ff_hot. The rest is the collectors, which the keep-alive sinks hold about 0.1 V above their running level, and the outputs' own RC.

Release later after each decision than at the MSB
   On the extracted core the settle timer released the pair 12.5 ns after f1 and 14.2 ns after every later falling edge at tt (converter decks of code 594 at 50% and 60% duty), a spread of 1.8 ns. At the MSB the ramp starts when pre_en rises, and at the later bits when done falls, which comes after lat has fallen and the latch has reset. The ramp's hold is now a NAND of done and lat, so every bit's ramp starts as lat falls (the same clock edge through an equal up_shifter). On the schematic core the spread fell from 0.59 ns to 0.01 to 0.09 ns at tt and ss_cold.

Ramp capacitor for the drawn wiring
   The drawn ramp node carries about 19 fF of wiring against the 14 fF of CR that it was sized for on the schematic, which set the release 14 to 15 ns after the falling edge on the extracted core and left 20 ns to integrate at 60% duty. CR is now 2.4 um square (about 9 fF).

Dummy npn13G2 in the simulated extraction
   The 36 dummies of the npn array have all four terminals on vss, carry no current, and cost about a tenth of each converter deck's analysis time (143 s against 162 s for one conversion at tt). The build leaves them out of its copy of the extraction, as LVS does.

Held latch latched at ss_cold
   The clean-clone CI run of commit 54c1f45 gave no noise figure at ss_cold: the noise bench's first operating point did not converge, and once it did (a 1 Pohm path from every node to ground), the held latch took a latched state, regp at 2.27 V and regn at 2.97 V with xp and xn equal, and the bench voided its figure as out of the integration phase. With lat high and the preamplifier off, the held copy's cross-coupled pair sits between devices in weak inversion with a loop gain above one at DC. A noiseless 10 Mohm tie between regp and regn of the held copy keeps them together (2.743 V both at the ss_cold operating point), and at the latch's bandwidth the nodes' capacitance is far below 10 Mohm. The 1 Pohm paths stay, since the first operating point still fails without them. With both, `signoff sim signoff/rolsar.toml noise` gives a figure at every corner (85.7, 64.3 and 123.0 uV at tt, ss_cold and ff_hot).

Model's noise deck on the flat extraction
   In the same CI run the model bench stopped at every corner: its copy of the noise bench renamed the main core's inner nets to the extraction's flat names but not the held copy's, so the held latch's loads hung on new nodes and the deck voided its figure. Every instance of comparator_core is now renamed alike, with a test.

Model codes with the noise turned off
   The converter bench takes the model's codes for its eight inputs with the noise off, and so leaves the noise deck out and the comparator noise at zero. The model's check of its parameters took that zero as missing, and in a clean-clone CI run of commit 51a9437 (stopped once the converter decks had finished) the converter bench stopped at every corner after all its decks had converted (every code-centred input exact at every corner). A zero noise is now valid, a negative one is not, with tests.

A floating node in the leakage sweep
   In the clean-clone CI run of commit 962c37f the planted fault that halves bit 8 was not caught, because the model bench stopped at ff_hot on the faulty copy: two points of its input-leakage sweep read 1.5 uA where their neighbours leak 6 nA, and the check that the pin behind the 1 kohm source moves by R_s I_leak refused them. The DC sweep's gmin and source stepping failed at those points. Nodes that only leakage defines, such as the one between each disabled bp_driver's stacked pull-down switches, are the likely cause; which node it was was not isolated. A 1e13 ohm path from every node to ground (`.option rshunt` in the leakage deck) holds them: the faulty copy's sweep is then smooth (largest current 40 nA, at 0 V), and the present circuit's sweeps at the three corners give the same currents as before (tt: -0.320 nA at 0 V, 0.140 nA at 1.0 V).

Noise bench's gain at nominal supplies in the converter
   The converter bench ran its own copy of the noise bench's deck for the gain that last_bit_gain compares against, written out by a second copy of the model's deck writer. That copy kept the bench's own ``.param vdda=3.3 vdd=1.2``, which came after the corner's header and so replaced its supplies: in the CI run of commit 768544f it gave 10.193 at ss_cold and 5.430 at ff_hot, where the noise bench gives 10.148 and 5.369 (tt agreed, 7.597). The converter now writes the deck with the model's writer, which leaves the bench's supplies out, and its ss_cold deck gives the noise bench's 10.148 and 64.29 uV. The row compares the same gain as the noise bench, and its ratios at those two corners rise a little.

Core drawn again
----------------

These notes come from drawing the core again for the preamplifier's park circuit (MDUMP, MPKP and MPKN in place of MOFF1, MOFF2, MRBP and MRBN) and its split bias ports, and from the repairs that the first drawing's extraction called for. Wiring figures are Magic's, from ``signoff extract layout/extract.toml``, with every coupling of a net summed (layout/coupling.py).

Base lines beside collector lines
   In the npn array each base line ran 0.31 um from the next row's far collector line, which coupled inp to coln and inn to colp by 39.2 fF, and the mirrored straps put each base 7.8 fF on its own collector. The bases are now strapped on the left of the array and the collectors on the right, so no base line or strap meets a collector strap, and a vss line on metal2 lies over the substrate ring at every row boundary. Each base now couples 0.54 fF to its own collector and less than 0.01 fF to the other. The bases carry 130.97 and 130.84 fF (117.75 and 117.80 fF before), the rise being the shields. The collector lines still run side by side in every row, and with the straps also side by side colp and coln first shared 53.6 fF. The lines are now 1.2 um apart and the straps 1.5 um, which leaves 34.7 fF (38 fF before).

Substrate ring without metal
   The array's substrate contacts were 72 islands under the dummies, tied to nothing but the dummies. The shared ring is now contacted along every row and column boundary and all round the array, with a metal1 grid on it, via1 up to the row shields and a metal2 spine to the channel's shield and vss tracks. Every dummy's collector, base and emitter are shorted down to the grid.

Unequal drains in the latch's cross-coupled pairs
   The NMOS pair was drawn A BB A and the PMOS pair ABBA, so regp took two unshared end drains and regn one shared drain (NMOS 1.36 against 0.76 um^2, PMOS with the reset switch 1.70 against 1.10 um^2). Each device now has its two fingers around one shared drain, mirrored about the axis, with an end dummy at each end of every matched row. regp and regn both get 0.76 um^2 of NMOS drain and 1.10 um^2 of PMOS drain, and carry 14.23 and 14.09 fF of wiring.

Dummies kept by LVS
   The first end dummies of the input pair and the cross-coupled NMOS had their gates on vss and their diffusions on the row's source, and LVS counted three sg13_hv_nmos more than the schematic. It drops a dummy only when all its terminals are on one net, so each NMOS dummy is now wholly on its row's source (src, xp or xn), and each PMOS dummy on vdda.

Output shield only a stub
   The vss shield track under outn was drawn only as far as its landings, which were both at the left end, so it was 0.7 um long. It now spans the outputs' tracks, and the vcasc track over outp spans as far. amp_p and amp_n carry 42.19 and 41.07 fF.

Collector risers landing on each other
   With both collector straps on the right, 0.9 um apart, the first LVS of the new preamp found colp and coln joined. The colp riser's landing had moved sideways off a metal4 stub onto the coln riser. A riser now keeps clear of the metal5 of earlier risers of other nets, coln is lifted first, and a landing may move up to 6.4 um.

Old instances in the top cell
   The top-cell script loaded the saved comparator_core.mag and cleared it with ``erase *``, which leaves subcell instances in place. With the preamp 2 um taller, the latch and the down shifter were placed twice, 2 um apart, and LVS found lat, vdd, vdda, vss, dec_p and dec_n on one net. The script now deletes the saved cell before drawing.

MDUMP widened during drawing
   MDUMP went from 2 to 4 um in the schematic while the core was drawn, and LVS reported W=4 against W=2. Every size of the preamp is now one entry of a table at the top of layout/preamp.tcl.

Settle timer wiring
   The ramp and run nodes carried 21 and 23 fF of wiring. The run track had pre_en and done beside it (7.4 and 6.2 fF), so it now has an empty track on either side, and the timer's PMOS lead the upper row, next to its NMOS at the end of the lower row. ramp and run carry 18.4 and 20.9 fF.

Collector lines close to the emitter metal
   In the npn array each row's near collector line, 0.4 um wide on metal2, ran 0.23 um above the metal2 of the emitter in the kit's npn13G2 cell, which is 1.85 x 1.555 um, at each of the nine units under it in the eight inner rows. Both are wider than 0.39 um, so M2.e asks for 0.24 um: 72 places. The kit's KLayout deck, as signoff's DRC runs it, reported none of them, because its M1.e and Mn.e (and M1.f and Mn.f) report only where the line beside the wide one is narrow. The collector lines are now drawn 1.25 and 2.45 um above each unit, 0.28 um from the emitter metal and still 1.2 um apart, like the base lines, whose near line was already 0.265 um below it. layout/wide_space.py checks those four rules on Metal1 to Metal5 of the built core in the tests, and finds the 72 places again in a copy with the lines moved back (tests/faults/collector_line_near_emitter.patch). colp and coln share 35.27 fF and the core carries 966.86 fF of wiring (``layout/coupling.py`` on the extraction of this drawing), where the earlier drawing gave 35.25 and 966.51 fF. Several figures of the converter on the extracted core moved a little, the most the tail current's change at ff_hot (0.66 to 0.61%) and the last bits' gain ratio there (1.185 to 1.190); the README gives them from the clean-clone CI run of 51dac45.
