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

Reference tolerance
   reltol = 1e-4 made a conversion 1.75 times slower than the default with the same code at tt (594 in both), so the whole-converter decks keep the default.
