Design notes
============

Each note is a failure met while building the first cut, with the bench and corner that showed it, its cause and the fix. Figures are from the schematic.

DAC and level shifters
----------------------

top_switch margin
   At 16 um / 0.45 um the switch measured 260 ohm at ss_cold in the driver bench, 13% under the 300 ohm target. It was widened to 20 um, which gives 221 ohm.

up_shifter vdd-absent detector current
   With its pull-up gate on vss the detector drew 1.08 uA at ss_cold with vdda at 3.63 V. The gate now goes to vdd, so the pull-up is off in normal operation, and the detector draws 0.47 uA.

bp_driver with vref up and vdd absent
   In an operating point at tt with vdd at 0 V, one driver drew 1.16 mA from vref, most of it into the vdd rail through the source-to-well junction of the vref switch. The switch PMOS well was moved to vref, which removes the path into vdd and cuts the current to 0.43 mA. The PMOS still turns on, because the unpowered NAND holds its gate near 0 V, so vref still reaches the bottom plates. This case stays open (see the review table, S3).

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

Drivers enabled before the input switches open
   The bottom-plate drivers are enabled from smp_in_n in the vdd domain, about one level-shifter delay (2 ns) before the input_tg opens. For those 2 ns the drivers fight the input through the 1 kohm source. The top plate is already open, so the sample is not disturbed, but the input sees a short kick.

Reference tolerance
   reltol = 1e-4 made a conversion 1.75 times slower than the default with the same code at tt (594 in both), so the whole-converter decks keep the default.
