rolsar datasheet
================

rolsar is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2 for the digital-diagnostics monitor of an optical transceiver. It converts the laser-bias and received-power monitor voltages. The input is sampled on the bottom plates of two binary cap_cmim arrays whose top plates sit at 1.5 V, and the search uses an npn13G2 preamplifier, an sg13_hv StrongARM latch and a down-shifter into the 1.2 V logic. The bipolar input pair sets the comparator noise, which is the converter's main figure.

Full scale is 2.0 V peak-to-peak differential around a 0.5 V input common mode, from a 1.0 V reference, so one LSB is 1.953 mV. The output code is offset binary, 511 at zero input, and an over-range input gives 0 or 1023.

Each figure below names its source: the Python model, the schematic, or the extracted comparator core (the rest of the converter is simulated from its schematics). Unless another run is named, the figures come from one run of .ci/run on a clean clone of commit 51dac45, that is `make test` and `signoff run` on signoff/rolsar.toml and signoff/comparator_core.toml (3121 s on eight cores).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 56

   * - Pin
     - Direction
     - Level
     - Use
   * - vinp, vinn
     - in
     - 0 to 1.0 V
     - differential input, 0.5 V common mode, from a 1 kohm source each
   * - vref
     - in
     - 1.0 V
     - DAC reference, from 50 ohm or less
   * - vcm
     - in
     - 1.5 V
     - top-plate common mode and the gate level of the tail's dump device; sinks about 2 uA (the bias block's cascode-gate replica)
   * - ibias
     - in
     - 10 uA sunk
     - bias of the preamplifier tail, settle timer, latch tail, keep-alive sinks, cascodes and clk_watch, each from its own leg
   * - clk
     - in
     - vdd
     - 12 MHz conversion clock
   * - rst_n
     - in
     - vdd
     - reset, active low, asserted asynchronously and released through a two-flop synchroniser, so the first conversion samples at the third rising edge after the release; held low while vdda rises (Supplies in either order)
   * - test_en, test_shift, test_sdi
     - in
     - vdd
     - test mode and its serial code, MSB first
   * - dout[9:0]
     - out
     - vdd
     - offset-binary code
   * - valid
     - out
     - vdd
     - high for one clock when dout changes
   * - test_cmp
     - out
     - vdd
     - raw comparator decision in test mode
   * - vdda, vdd, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     - one ground for both domains

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - vdda
     - 2.97 to 3.63 V
   * - vdd
     - 1.08 to 1.32 V, in either order with vdda, with rst_n low while vdda rises, within the ratings below while a supply is absent
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 12 MHz, 40 to 60% duty, running continuously during a conversion
   * - Lowest clock
     - clk_watch resets the sequencer to tracking when the clock stays in one phase for 409.6 to 430.7 ns at the three corners (clk_watch rows in the clean-clone CI run of ca72401) and for 341 ns at the fastest crossing (the clock_stop bench at ff_hot_low_supply, doc/crossings.rst), so each phase must stay shorter than 341 ns. At 50% duty that is a clock of at least 1.47 MHz. A slower or stopped clock is safe but converts nothing.
   * - vref load
     - the DAC's switching charge, by estimate at most C_a vref = 6.5 pC a side per conversion (about 13 uA at 1 MS/s), not simulated as a figure
   * - Input
     - 1 kohm source a pin; about 140 to 300 fC leaves an input per conversion, the input switches' own channel charge (converter bench)

Supplies in either order
------------------------

vdda and vdd may rise and fall in either order. Hold rst_n low whenever vdda rises, until vdda, vcm and ibias are at their levels. A frame under way as vdda rises leaves the top plates near 0 V, and npn13G2 Vce then exceeds 1.5 V. The first frame after the release can be wrong while the bias block settles, and valid still marks it. While vdd is absent, the up_shifters' leakers hold the converter tracking and vdd_ok holds the reference switches open. While vdda is absent, drive_enable reads input_tg as closed and keeps every driver off. vdd_ok rises once vdd has passed vref by 21 to 35 mV and falls again at 0.997 V, so the drivers' PMOS hold against the 1.0 V rail whenever the reference reaches them. It rises slowly (about 2 us), which spreads the charge that the reference switches take from vref. After vdd returns from a brown-out, conversions that start 3 us later are exact (brown_out row). The frames before that, and the one under way when vdd falls, are wrong, and valid still marks them, since sar_ctrl does not see vdd_ok.

.. list-table:: Ratings while a supply is absent
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Rating
   * - vdda absent (at 0 V), vdd up
     - vcm at most 0.3 V, no current into ibias. vref, vinp and vinn up to 1.0 V, the inputs through their 1 kohm sources: input_tg is open and no input path reaches a well on vdda. The power_up rows take every pin at 0.3 V, and vref and vinp at 1.0 V with vinn at 0 V, while the converter tracks and converts.
   * - vdd absent (at 0 V), vdda up
     - every pin within its normal range
   * - vdda up
     - vinp and vinn at most 0.3 V above vref, since the drivers' PMOS wells sit on the reference rails, which input_tg reaches while it tracks

Electrical characteristics
--------------------------

Limits are the specification's, unless the row is marked as a project row. Typical is tt (27 C, 3.3 V and 1.2 V); the worst is over tt, ss_cold (-40 C, 2.97 V and 1.08 V, slow models) and ff_hot (125 C, 3.63 V and 1.32 V, fast models). Offsets are untrimmed.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 14 14 16

   * - Figure
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - Bench
   * - Eight DC inputs, error from ideal
     - 1 LSB
     - 0
     - 0
     - extracted core
     - converter
   * - Inputs 0.25 LSB either side of the thresholds of codes 512, 595 and 13 (project rows)
     - 0 wrong
     - 0
     - 0
     - extracted core
     - converter
   * - Centres of codes 12, 594 and 1012 at 40% and 60% duty (project row)
     - 0 LSB
     - 0
     - 0
     - extracted core
     - converter
   * - Gain at firing of the last two bits over the noise bench's gain (project row)
     - at least 0.8
     - 1.176
     - 1.150 (ss_cold)
     - extracted core
     - converter
   * - Comparator input-referred noise at the last bit's firing, estimate from .noise
     - 200 uV (stretch 100 uV; project row 80 uV, unmet)
     - 85.7 uV
     - 122.9 uV (ff_hot)
     - extracted core
     - noise
   * - Comparator offset sigma at the last bit's firing, 30 samples, untrimmed
     - 1.5 mV
     - 0.89 mV
     - 1.23 mV (ff_hot)
     - extracted core
     - offset
   * - Decision time at 1 mV
     - 8 ns
     - 3.62 ns
     - 3.95 ns (ff_hot)
     - extracted core
     - decide
   * - Largest npn13G2 Vce
     - 1.5 V
     - 0.990 V
     - 1.032 V (ss_cold)
     - extracted core
     - vce
   * - SNDR at -1 dBFS, worst of 10 mismatch draws
     - 58 dB (stretch 60 dB)
     - 60.48 dB
     - 60.46 dB (ff_hot)
     - model
     - model
   * - Model against transistors, eight inputs
     - 1 LSB (project row 0)
     - 0
     - 0
     - model and extracted core
     - converter
   * - INL, DNL with the simulated weights (ramp, noise off)
     -
     - 0.24, 0.18 LSB
     - 0.24, 0.18 LSB (tt)
     - model
     - model
   * - INL, DNL of the worst mismatch draw
     -
     - 0.34, 0.31 LSB
     - 0.34, 0.31 LSB (tt)
     - model
     - model
   * - Power from both supplies at 1 MS/s
     - 1 mW (project row 300 uW at tt)
     - 208.1 uW
     - 263.0 uW (ff_hot)
     - extracted core
     - converter
   * - Test mode, correct decisions 2 LSB either side of four codes
     - 8
     - 8
     - 8
     - extracted core
     - testmode
   * - Codes 0 and 1023 against the opposite full-scale input (project row)
     - 2
     - 2
     - 2
     - extracted core
     - testmode
   * - Reverse Vbe in those frames (project row)
     - 1.5 V
     - 1.315 V
     - 1.354 V (ff_hot)
     - extracted core
     - testmode
   * - Vce with the clock stopped 3 ms in either phase (project row)
     - 1.5 V
     - 1.002 V
     - 1.035 V (ss_cold)
     - extracted core
     - clock_stop
   * - First conversion after a 1.5 us clock stop (project row)
     - 1 LSB
     - 0
     - (tt only)
     - extracted core
     - clock_return
   * - Current from vref / into an input with vdd absent (project rows)
     - 1 uA
     - 0.0019 / 0.064 uA
     - 0.016 / 0.072 uA (ff_hot)
     - extracted core
     - power_up
   * - Current from vref / into an input with vdda absent, every pin at 0.3 V, tracking and converting (project rows)
     - 1 uA
     - 0.00005 / 0.00002 uA
     - 0.0015 / 0.0021 uA (ff_hot)
     - extracted core
     - power_up
   * - Current into vinp held at 1.0 V, vref at 1.0 V, with vdda absent (project row)
     - 1 uA
     - 0.00002 uA
     - 0.0025 uA (ff_hot)
     - extracted core
     - power_up
   * - Largest current from vref / into an input through either supply's rise and fall and a vdd brown-out to 0.7 V, 5 us meter (project rows)
     - 1 uA
     - 0.47 / 0.48 uA
     - 0.94 uA (ff_hot) / 0.52 uA (ss_cold)
     - extracted core
     - power_up
   * - vdd at which vdd_ok rises, lowest / highest (project rows)
     - at least 0.9 V / at most 1.05 V
     - 1.026 / 1.028 V
     - 1.021 V (ss_cold) / 1.035 V (ff_hot)
     - extracted core
     - power_up
   * - vdd at which vdd_ok falls in a brown-out, lowest (project row)
     - at least 0.9 V
     - 0.997 V
     - 0.997 V (ss_cold)
     - extracted core
     - power_up
   * - First conversion after vdd dips to 0.7 V mid-conversion, read 3 us after the dip (project row)
     - 0 LSB
     - 0
     - (tt only)
     - extracted core
     - brown_out
   * - Break before make, input_tg off to the first driver gate (project row)
     - 0.5 ns
     - 1.15 ns
     - 1.01 ns (ff_hot, vdda 3.63 V)
     - schematic
     - converter, shifter
   * - clk_watch trip time (project rows)
     - 200 to 1000 ns
     - 423 ns
     - 410 to 431 ns
     - schematic
     - clk_watch

The noise figure refers the preamplifier's settled output noise and the latch's input noise through the gain that the preamplifier reaches when the latch fires, since ngspice's devices are silent in a transient. The SNDR takes the bit weights, top-plate capacitance, comparator noise and offset, driver time constant, settling time and base current that short decks simulate at the same corner, and the kit's cap_cmim mismatch in ten seeded draws.

Every code-centred input of the converter bench converts to its own code at every corner, with the clock at 40%, 50% and 60% duty, and so does every input 0.25 LSB from the thresholds of codes 512, 595 and 13. The noise and offset are taken at the last firing of a conversion sequence at 40% and at 60% duty, the worse counting, where the preamplifier has integrated for the shortest time. The noise is over the project's 80 uV row at tt and ff_hot, and over the 100 uV stretch at ff_hot.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Area
     - Source
   * - comparator_core (preamp, latch, down_shifter), drawn
     - 25733 um^2
     - signoff's comparator_core.area_um2
   * - Its wiring capacitance
     - 966.9 fF
     - signoff's comparator_core.wiring_fF
   * - sar_ctrl, placed and routed
     - 4385 um^2 of cells (294 cells)
     - the OpenROAD flow
   * - Two capacitor arrays, 1025 units of 2 x 2 um a side
     - about 21000 um^2 at a 3.2 um unit pitch
     - estimate
   * - Whole macro
     - about 0.07 mm^2 with drivers, switches, shifters, bias and routing
     - estimate

Timing
------

A conversion takes 12 clocks (1 us at 12 MHz). The falling edge that registers bit 0 (f11) closes top_switch and input_tg, so the bottom plates track the input for 125 ns. The rising edge r1 opens top_switch, which is the sampling instant. input_tg opens at f1, and the drivers are enabled only after its gate is off. Each bit's DAC step comes at a falling edge, the preamplifier is held at balance for about 12 ns (tt, extracted core, the same at every bit within 1 ns) while the DAC settles, then integrates until the latch fires at the next rising edge (r2 to r11). The low phase holds the settling and the integration, so at 60% duty the pair integrates for about 21 ns, and at 40% duty for about 38 ns. While the preamplifier is held, its tail current flows through a dump device whose gate is at vcm, so the tail node stays just below its running level and the pair conducts as soon as it is released. The decision is registered at the following falling edge, and dout and valid change at f11.

In test mode (test_en high) test_sdi shifts into a 10-bit register on rising edges while test_shift is high. The register resets to 512. At f1 of every frame it is applied to the DAC, the latch fires once at r2, and test_cmp holds the decision from f2 until the next frame. top_switch closes at f2 and input_tg at f3, so the top plates are clamped before the bottom plates return to the input. test_cmp is 1 when vinp - vinn lies above the code's threshold T(D) = vref (2D - 1023)/1024.

Tester procedure
----------------

The tester recovers each bit weight and the comparator offset by forced-code search in test mode, with the input from a precise source. For each code it needs, it finds the input at which test_cmp turns from 0 to 1 by bisection, deciding each step by the majority of 31 frames. Since T(D) = o + sum w_i d_i - W/2, each weight is T(2^i) - T(0), and the offset is (T(511) + T(512))/2, where the weights of the two complementary codes cancel.

- On the model, at each corner's simulated parameters, the procedure recovers all ten weights within 0.06 LSB and the offset within 0.01 mV of the model's own (model bench).
- On transistors at tt, four codes were run as fixed ladders of inputs in 0.25 LSB steps (`make tester`, which runs `signoff sim tester/transistors.toml tester_thresholds --corner tt`; outside CI, about 400 s of analysis a code). The thresholds were -499.27, -1.22, 0.73 and 500.73 mV for codes 256, 511, 512 and 768. The MSB weight comes out as 512 LSB, the bit-8 weight as 256 LSB, the mid-scale step as 1 LSB and the offset as -0.24 mV, each to the ladder's resolution of 0.25 LSB.

What was and was not run
------------------------

- Corners tt, ss_cold and ff_hot in CI for every row except these, which run at tt alone: function_tt, power and power_margin (the specification states power at tt), clock_return and brown_out (whole-converter decks with a clock stop or a vdd dip, while the safety rows of the same paths run at every corner). The logic bench, the reset test and the flow run no process corner; the flow times its own slow and fast corners.
- Five crossings (slow and cold with fast passives, fast and hot with slow passives, fast and hot at the lowest supplies, 125 C with the slow HBT, ss at -40 C with vdda 3.63 V) once, outside CI, for each block's shortest bench on the extracted core, and the converter's centres of codes 12, 594 and 1012 at 50% and 60% duty at two of them (doc/crossings.rst). The offset bench and the whole converter at the eight inputs were not run at the crossings.
- Mismatch: 30 seeded samples a corner for the comparator offset, and 10 seeded capacitor draws a corner in the model. No mismatch run of the whole converter.
- Noise is an estimate from .noise, since the devices are silent in a transient.
- The npn13G2 units run at about 125 nA each, where Vbe is near 0.61 V at 27 C, below the model's stated range (0.65 to 0.96 V) though inside its measured Gummel range (0.3 to 1.04 V).
- Self-heating is off (selft = 0) on every npn13G2, in the schematic and in the extraction, because at these currents the rise is far below 1 K and the model stalls with it on.
- The drawn core's DRC is the kit's KLayout deck, which signoff runs. That deck reports the space beside a wide line (M1.e, M1.f, Mn.e and Mn.f) only where the line beside it is narrow, so the tests check those four rules on Metal1 to Metal5 of the core with layout/wide_space.py, and find no place under them.
- Only comparator_core is drawn. Its extraction has capacitance only, no wire resistance, and the 36 dummy npn13G2, whose terminals all sit on vss, are left out of the copy that the benches simulate. The DAC, switches, shifters, bias and clk_watch are simulated from their schematics with estimated wire loads.
- sar_ctrl is co-simulated through d_cosim in the converter decks, so its own supply current is not in the power figure.
- The OpenROAD flow's timing uses one typical RC extraction at both corners, and its GDS had no DRC or LVS beyond the flow's own checks.

Curves
------

.. image:: plots/conversion_tt.png

One conversion at tt, an input 0.25 LSB below the threshold of code 512 (`make plot`).

.. image:: plots/conversion_duty60_ff_hot.png

One conversion at ff_hot with the clock at 60% duty, the shortest low phase allowed, with the pair's conducting time labelled at each bit (`make plot-duty`).

.. image:: plots/model_spectrum_tt.png

The model's output spectrum at tt, -1 dBFS sine, worst of the ten mismatch draws (`make plot-model`).

.. image:: plots/model_linearity_tt.png

INL and DNL from the model at tt (`make plot-model`).

.. image:: plots/clock_return_tt.png

The clock stopped in either phase and returning (`make plot-clock`).

.. image:: plots/comparator_core.png

The drawn comparator core: the npn array with its ring of dummies at the bottom, the loads below it, the latch and the down-shifter above (`make plot-layout`).
