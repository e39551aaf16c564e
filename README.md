# rolsar

rolsar is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2. It converts the laser-bias and received-power monitor voltages of an optical transceiver's diagnostics monitor. The input is sampled on the bottom plates of two binary cap_cmim arrays whose top plates sit at 1.5 V. The search uses an npn13G2 preamplifier, an sg13_hv StrongARM latch and a down-shifter into the 1.2 V logic. The bipolar input pair sets the comparator noise, which is the converter's main figure.

Full scale is 2.0 V peak-to-peak differential around a 0.5 V input common mode, from a 1.0 V reference, so one LSB is 1.953 mV. The output code is offset binary, 511 at zero input.

## Block diagram

```
 vinp -1k-[input_tg x11]-+- bottom plates P ==[cap_array P]== top_p --+--[top_switch]-- vcm (1.5 V)
 vref -50R-[vref_switch]-vref_p-[bp_driver x11]+ <-[drive_enable]    |
              ^ vdd_ok                                               +--> inn  [preamp]-[latch]-[down_shifter]--> dec_p, dec_n
 vinn -1k-[input_tg x11]-+- bottom plates N ==[cap_array N]== top_n --+--> inp     npn13G2    sg13_hv      1.2 V         |
 vref -50R-[vref_switch]-vref_n-[bp_driver x11]+                                   ^ pre_en  ^ lat  | done            v
                                                                         [up_shifter x5] <--- smp_top, smp_in,  [sar_ctrl]
 ibias 10 uA -[bias]-> tail, latch tail, keep-alive, cascode gate                            pre_en, lat  ---> dout[9:0], valid,
 clk 12 MHz -[clock buffer]--+------------------------------------------------------------------------------>      test_cmp
                             +--[clk_watch]-- clk_lost ------------------------------------------------------> (sequencer reset)
```

| Block | Domain | Content |
|---|---|---|
| cap_array | | 512..1 units of cap_cmim 2 x 2 um plus a dummy unit, 6.5 pF a side |
| bp_driver | vdd | sg13_lv tri-state driver, vref or vss onto one bit's bottom plates |
| drive_enable | vdd | enables a side's eleven bp_drivers only once both input_tg gates are off (break before make) |
| vref_switch | vdda | sg13_hv NMOS from the vref pin to one side's driver rail, open while vdd is absent |
| input_tg | vdda | sg13_hv transmission gate from the input to one bottom plate |
| top_switch | vdda | sg13_hv NMOS from vcm to the top plate |
| preamp | vdda | 32 + 32 npn13G2 units, sg13_hv cascodes, rppd loads, 8 uA steered tail, equalising switches, keep-alive sinks, and a settle timer that holds the pair at balance for about 8 ns after each DAC step |
| latch | vdda | sg13_hv StrongARM with a current-limited tail and a done output |
| down_shifter | vdda to vdd | dec_p and dec_n, both 1 in reset, one falls on a decision |
| up_shifter | vdd to vdda | four of them (smp_top, smp_in, pre_en, lat), with leakers that hold the tracking state without vdd, and a fifth with its input on vdd that gives vdd_ok |
| bias | vdda | ibias mirror and a cascode gate referred to vcm |
| clk_watch | vdd | two timing capacitors, one for each clock phase, discharged by sinks from nbias; clk_lost rises after about 440 ns without an edge |
| sar_ctrl | vdd | SystemVerilog sequencer, 12 clocks a conversion, serial test mode; clk_lost resets the sequencer alone |

Leaf cells are xschem schematics in xschem/, each device with a note on its size. The sheets are written by the scripts in xschem/draw (`make schematics`), so a change goes into the script, and the build netlists them with xschem. The levels above them (comparator_core, cdac, rolsar_analog) are hand-written SPICE in netlist/, and the logic is rtl/sar_ctrl.sv.

## Results

Every figure below is from the schematic (no layout is drawn yet), with nominal devices unless a sample count is given. Unless another run is named, the figures come from one run of .ci/run on a clean clone of commit d32f5f0, whose `signoff run signoff/rolsar.toml` ended SIGNOFF OPEN in 666 s. Its table is build/signoff/rolsar/spec/table.md.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Eight DC inputs, worst error (function_tt, dc_inputs) | 1 LSB | 0 | 0 | 0 | converter |
| Carry cases, codes 255 and 767 (project row) | 1 LSB | 0 | 0 | 0 | converter |
| Inputs 0.25 LSB either side of the threshold of code 512, wrong codes (project row) | 0 | 0 | 0 | 0 | converter |
| Power from both supplies at 1 MS/s | 1000 uW | 156.8 | 122.8 | 200.6 | converter |
| Comparator input-referred noise (estimate from .noise) | 200 uV, stretch 100 | 62.1 | 46.0 | 88.3 | noise |
| Comparator offset sigma, 30 samples, untrimmed | 1.5 mV | 0.83 | 0.61 | 1.16 | offset |
| Decision time at 1 mV | 8 ns | 3.47 | 3.45 | 3.91 | decide |
| Largest npn13G2 Vce | 1.5 V | 1.005 | 1.043 | 0.846 | vce |
| Test mode, correct decisions of 8 | 8 | 8 | 8 | 8 | testmode |
| Codes 0 and 1023 against the opposite full-scale input, correct decisions (project row) | 2 | 2 | 2 | 2 | testmode |
| Largest reverse Vbe in those frames (project row) | 1.5 V | 1.354 | 1.256 | 1.390 | testmode |
| Level-shifter delay, vdda 2.97 / 3.63 V (project row) | 5 ns | 1.92 / 1.65 | 1.99 / 1.83 | 2.13 / 1.79 | shifter |
| Break before make, input_tg off to the first driver gate (project row) | at least 0.5 ns | 1.06 | 1.45 | 0.97 | converter |
| The same at vdda 2.97 / 3.63 V (project row) | at least 0.5 ns | 1.13 / 1.07 | 1.52 / 1.47 | 1.06 / 1.00 | shifter |
| MSB driver time constant, through the vref_switch (project row) | 1.2 ns | 0.58 | 0.69 | 0.47 | driver |
| vref_switch on-resistance at 1.0 V (project row) | 10 ohm | 6.25 | 6.48 | 7.04 | driver |
| Time from top_switch opening to input_tg opening (project row) | at least 20 ns | 41.9 | 41.9 | 41.8 | converter |
| Vce with the clock stopped in either phase for 3 ms (project row) | 1.5 V | 1.019 | 1.044 | 0.862 | clock_stop |
| clk_watch trip time, clock stopped low / high (project rows) | 200 to 1000 ns | 449 / 449 | 451 / 451 | 438 / 438 | clk_watch |
| clk_watch false trips at 12 MHz, 40% and 60% duty (project row) | 0 | 0 | 0 | 0 | clk_watch |
| clk_watch supply current (project row) | 1 uA | 0.24 | 0.21 | 0.35 | clk_watch |
| clk_watch sink over reset-switch leakage (project row) | at least 10 | 34558 | 115793 | 917 | clk_watch |
| First conversion after a 1.5 us stop in either phase, error (project row) | 1 LSB | 0 | | | clock_return |
| Current from vref while vdd is absent, worst input case (project row) | 1 uA | 0.00001 | 0.00000002 | 0.015 | power_up |
| Current into an input while vdd is absent, worst input case (project row) | 1 uA | 0.005 | 0.005 | 0.60 | power_up |
| SNDR at -1 dBFS (model) | 58 dB, stretch 60 | not built | | | |
| Model against transistors | 1 LSB | not built | | | |

The power row is judged at tt alone, and the ss_cold and ff_hot figures are the ones that the converter bench printed in the same run. The clock_return row runs at tt alone, because it is a whole-converter deck with a long stop, while the stopped-clock rows run on the clock path at every corner. The offset figures are the sigma of 30 seeded mismatch samples a corner. The noise figure refers the preamplifier's settled output noise and the latch's input noise through the gain that the preamplifier reaches when the latch fires (0.71 to 0.79 of A_0), and it is an estimate from .noise, since ngspice's devices are silent in a transient. Power counts the transistor supplies of the analog blocks and the kit cells that buffer the logic, but not sar_ctrl itself, which is co-simulated. The logic bench, the reset test and the OpenROAD flow are not built yet, and every open item is listed in signoff/pending.

The eight inputs sit at the centres of codes 12, 150, 290, 430, 594, 734, 874 and 1012, and every one converts to its own code at all three corners, as do the carry cases at the centres of codes 255 and 767. Inputs 0.25 LSB either side of the thresholds of codes 256 and 768 also convert to their own codes at all three corners (`make thresholds`, run outside CI on the netlists of commit d32f5f0).

Each block's shortest bench was also run once at five crossings that the corners leave out (slow and cold with fast passives, fast and hot with slow passives, fast and hot at the lowest supplies, 125 C with the slow HBT, and ss at -40 C with vdda 3.63 V). Every row holds there, and doc/crossings.rst gives the figures and what was not run. At 125 C with the slow HBT the centres of codes 12 and 1012 read one code towards mid-scale, within the 1 LSB row but with no margin.

The converter bench prints cpu_s_per_us, the mean analysis time of its decks divided by the simulated time. One simulated microsecond of the whole converter costs about 39 CPU seconds at each corner when the decks have the cores nearly to themselves (`signoff sim signoff/rolsar.toml converter --corner tt,ss_cold,ff_hot` on commit 3c9fce4, two decks a corner at a time), and 136 to 145 s in the CI run, where three corners of twelve decks shared the eight cores with the test-mode, clock and power-up decks.

## One conversion

![One conversion at tt](doc/plots/conversion_tt.png)

The plot comes from the converter bench's own run at tt (`make plot`), for an input 0.25 LSB below the threshold of code 512, which converts to 511. The shaded spans mark where the pair integrates: each starts about 10 ns after the falling edge, once the DAC has settled, and ends when the latch has decided. The bottom panel shows the MSB decision: the residue settles within 0.1 LSB before the pair is released, and the preamplifier output grows from balance towards -5 mV by the time the latch fires.

## A stopped clock

![Clock stopped and returning at tt](doc/plots/clock_return_tt.png)

The plot comes from the clock_return bench at tt (`make plot-clock`). The clock stops mid-conversion, low on the left and high on the right, for 1.5 us. About 440 ns later clk_lost rises, the sequencer goes back to tracking (smp_top high, pre_en low, DAC code 0) and the top plates return to vcm. When the clock returns, clk_lost falls within a phase, sar_ctrl starts a fresh frame, and the first complete conversion gives code 594 for an input at the centre of code 594, with valid marking it.

## Set-up

The project needs ngspice 45 with XSPICE and vlnggen, xschem, Verilator, Python 3 with NumPy (and matplotlib for `make plot`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the logic model, converts the eight inputs at the typical corner and prints their codes |
| `make test` | builds everything from source and runs the tests |
| `make schematics` | writes the leaf schematics again from xschem/draw |
| `make plot` | one conversion at tt drawn into doc/plots/conversion_tt.png |
| `make thresholds` | inputs 0.25 LSB either side of the thresholds of codes 256 and 768, every corner (outside CI) |
| `make plot-clock` | the clock_return run at tt drawn into doc/plots/clock_return_tt.png |
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml (outside CI), see doc/crossings.rst |
| `signoff run signoff/rolsar.toml` | the whole sign-off, every corner (CI runs this) |

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
