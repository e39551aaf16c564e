# rolsar

rolsar is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2. It converts the laser-bias and received-power monitor voltages of an optical transceiver's diagnostics monitor. The input is sampled on the bottom plates of two binary cap_cmim arrays whose top plates sit at 1.5 V. The search uses an npn13G2 preamplifier, an sg13_hv StrongARM latch and a down-shifter into the 1.2 V logic. The bipolar input pair sets the comparator noise, which is the converter's main figure.

Full scale is 2.0 V peak-to-peak differential around a 0.5 V input common mode, from a 1.0 V reference, so one LSB is 1.953 mV. The output code is offset binary, 511 at zero input.

## Block diagram

```
 vinp -1k-[input_tg x11]-+- bottom plates P ==[cap_array P]== top_p --+--[top_switch]-- vcm (1.5 V)
 vref -50R-[bp_driver x11]+  <-[drive_enable]                        |
                                                                      +--> inn  [preamp]-[latch]-[down_shifter]--> dec_p, dec_n
 vinn -1k-[input_tg x11]-+- bottom plates N ==[cap_array N]== top_n --+--> inp     npn13G2    sg13_hv      1.2 V         |
 vref -50R-[bp_driver x11]+                                                        ^ pre_en  ^ lat  | done            v
                                                                         [up_shifter x4] <--- smp_top, smp_in,  [sar_ctrl]
 ibias 10 uA -[bias]-> tail, latch tail, keep-alive, cascode gate                            pre_en, lat  ---> dout[9:0], valid,
 clk 12 MHz -[clock buffer]-------------------------------------------------------------------------------->      test_cmp
```

| Block | Domain | Content |
|---|---|---|
| cap_array | | 512..1 units of cap_cmim 2 x 2 um plus a dummy unit, 6.5 pF a side |
| bp_driver | vdd | sg13_lv tri-state driver, vref or vss onto one bit's bottom plates |
| drive_enable | vdd | enables a side's eleven bp_drivers only once both input_tg gates are off (break before make) |
| input_tg | vdda | sg13_hv transmission gate from the input to one bottom plate |
| top_switch | vdda | sg13_hv NMOS from vcm to the top plate |
| preamp | vdda | 32 + 32 npn13G2 units, sg13_hv cascodes, rppd loads, 8 uA steered tail, equalising switches, keep-alive sinks, and a settle timer that holds the pair at balance for about 8 ns after each DAC step |
| latch | vdda | sg13_hv StrongARM with a current-limited tail and a done output |
| down_shifter | vdda to vdd | dec_p and dec_n, both 1 in reset, one falls on a decision |
| up_shifter | vdd to vdda | four of them (smp_top, smp_in, pre_en, lat), with leakers that hold the tracking state without vdd |
| bias | vdda | ibias mirror and a cascode gate referred to vcm |
| sar_ctrl | vdd | SystemVerilog sequencer, 12 clocks a conversion, serial test mode |

Leaf cells are xschem schematics in xschem/, each device with a note on its size. The sheets are written by the scripts in xschem/draw (`make schematics`), so a change goes into the script, and the build netlists them with xschem. The levels above them (comparator_core, cdac, rolsar_analog) are hand-written SPICE in netlist/, and the logic is rtl/sar_ctrl.sv.

## Results

Every figure below is from the schematic (no layout is drawn yet), with nominal devices unless a sample count is given. Unless another run is named, the figures come from one run of .ci/run on a clean clone of commit 3c9fce4, whose `signoff run signoff/rolsar.toml` ended SIGNOFF OPEN. Its table is build/signoff/rolsar/spec/table.md.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Eight DC inputs, worst error (function_tt, dc_inputs) | 1 LSB | 0 | 0 | 0 | converter |
| Carry cases, codes 255 and 767 (project row) | 1 LSB | 0 | 0 | 0 | converter |
| Inputs 0.25 LSB either side of the threshold of code 512, wrong codes (project row) | 0 | 0 | 0 | 0 | converter |
| Power from both supplies at 1 MS/s | 1000 uW | 155.4 | 121.8 | 198.7 | converter |
| Comparator input-referred noise (estimate from .noise) | 200 uV, stretch 100 | 62.1 | 46.0 | 88.3 | noise |
| Comparator offset sigma, 30 samples, untrimmed | 1.5 mV | 0.83 | 0.61 | 1.16 | offset |
| Decision time at 1 mV | 8 ns | 3.47 | 3.45 | 3.91 | decide |
| Largest npn13G2 Vce | 1.5 V | 1.005 | 1.043 | 0.846 | vce |
| Largest reverse Vbe | | 1.363 | 1.277 | 1.401 | vce |
| Test mode, correct decisions of 8 | 8 | 8 | 8 | 8 | testmode |
| Level-shifter delay, vdda 2.97 / 3.63 V (project row) | 5 ns | 1.92 / 1.65 | 1.99 / 1.83 | 2.13 / 1.79 | shifter |
| Break before make, input_tg off to the first driver gate (project row) | at least 0.5 ns | 1.06 | 1.45 | 0.97 | converter |
| The same at vdda 2.97 / 3.63 V (project row) | at least 0.5 ns | 1.13 / 1.07 | 1.52 / 1.47 | 1.06 / 1.00 | shifter |
| Charge drawn from an input per conversion, top plates open | | 230 fC | 172 fC | 299 fC | converter |
| MSB driver time constant (project row) | 1.2 ns | 0.54 | 0.65 | 0.43 | driver |
| Time from top_switch opening to input_tg opening (project row) | at least 20 ns | 41.9 | 41.9 | 41.9 | converter |
| SNDR at -1 dBFS (model) | 58 dB, stretch 60 | not built | | | |
| Model against transistors | 1 LSB | not built | | | |

The power row is judged at tt alone, and the ss_cold and ff_hot figures are the ones that the converter bench printed in the same run. The reverse Vbe and the input charge are printed without a row. The offset figures are the sigma of 30 seeded mismatch samples a corner. The noise figure refers the preamplifier's settled output noise and the latch's input noise through the gain that the preamplifier reaches when the latch fires (0.71 to 0.79 of A_0), and it is an estimate from .noise, since ngspice's devices are silent in a transient. Power counts the transistor supplies of the analog blocks and the kit cells that buffer the logic, but not sar_ctrl itself, which is co-simulated. The logic bench, the reset test and the OpenROAD flow are not built yet, and every open item is listed in signoff/pending.

Three cases from the plan's review are benches with rows that fail today, and they stand in signoff/pending until their fixes are built:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Vce with the clock stopped for 3 ms (clock_stop_vce) | 1.5 V | 1.53 | 1.68 | 1.27 | clock_stop |
| Current from vref while vdd is absent (power_up_vref) | 1 uA | 877 | 870 | 876 | power_up |
| Current into an input while vdd is absent (power_up_input) | 1 uA | 438 | 435 | 437 | power_up |

The eight inputs sit at the centres of codes 12, 150, 290, 430, 594, 734, 874 and 1012, and every one converts to its own code at all three corners, as do the carry cases at the centres of codes 255 and 767. Inputs 0.25 LSB either side of the thresholds of codes 256 and 768 also convert to their own codes at all three corners (`make thresholds`, run once on the same netlists, outside CI).

The converter bench prints cpu_s_per_us, the mean analysis time of its decks divided by the simulated time. One simulated microsecond of the whole converter costs about 39 CPU seconds at each corner when the decks have the cores nearly to themselves (`signoff sim signoff/rolsar.toml converter --corner tt,ss_cold,ff_hot`, two decks a corner at a time), and 102 to 105 s in the CI run, where three corners of twelve decks and the test-mode decks shared the eight cores. The whole CI run took 465 s (under 8 minutes) on eight cores.

## One conversion

![One conversion at tt](doc/plots/conversion_tt.png)

The plot comes from the converter bench's own run at tt (`make plot`), for an input 0.25 LSB below the threshold of code 512, which converts to 511. The shaded spans mark where the pair integrates: each starts about 10 ns after the falling edge, once the DAC has settled, and ends when the latch has decided. The bottom panel shows the MSB decision: the residue settles within 0.1 LSB before the pair is released, and the preamplifier output grows from balance towards -5 mV by the time the latch fires.

## Set-up

The project needs ngspice 45 with XSPICE and vlnggen, xschem, Verilator, Python 3 with NumPy (and matplotlib for `make plot`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the logic model, converts the eight inputs at the typical corner and prints their codes |
| `make test` | builds everything from source and runs the tests |
| `make schematics` | writes the leaf schematics again from xschem/draw |
| `make plot` | one conversion at tt drawn into doc/plots/conversion_tt.png |
| `make thresholds` | inputs 0.25 LSB either side of the thresholds of codes 256 and 768, every corner (outside CI) |
| `signoff run signoff/rolsar.toml` | the whole sign-off, every corner (CI runs this) |

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
