# rolsar

rolsar is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2. It converts the laser-bias and received-power monitor voltages of an optical transceiver's diagnostics monitor. The input is sampled on the bottom plates of two binary cap_cmim arrays whose top plates sit at 1.5 V. The search uses an npn13G2 preamplifier, an sg13_hv StrongARM latch and a down-shifter into the 1.2 V logic. The bipolar input pair sets the comparator noise, which is the converter's main figure.

Full scale is 2.0 V peak-to-peak differential around a 0.5 V input common mode, from a 1.0 V reference, so one LSB is 1.953 mV. The output code is offset binary, 511 at zero input.

## Block diagram

```
 vinp -1k-[input_tg x11]-+- bottom plates P ==[cap_array P]== top_p --+--[top_switch]-- vcm (1.5 V)
 vref -50R-[bp_driver x11]+                                           |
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
| input_tg | vdda | sg13_hv transmission gate from the input to one bottom plate |
| top_switch | vdda | sg13_hv NMOS from vcm to the top plate |
| preamp | vdda | 32 + 32 npn13G2 units, sg13_hv cascodes, rppd loads, 8 uA steered tail, equalising switch, keep-alive sinks |
| latch | vdda | sg13_hv StrongARM with a current-limited tail and a done output |
| down_shifter | vdda to vdd | dec_p and dec_n, both 1 in reset, one falls on a decision |
| up_shifter | vdd to vdda | four of them (smp_top, smp_in, pre_en, lat), with leakers that hold the tracking state without vdd |
| bias | vdda | ibias mirror and a cascode gate referred to vcm |
| sar_ctrl | vdd | SystemVerilog sequencer, 12 clocks a conversion, serial test mode |

Leaf cells are xschem schematics in xschem/, each device with a note on its size. The sheets are written by the scripts in xschem/draw (`make schematics`), so a change goes into the script, and the build netlists them with xschem. The levels above them (comparator_core, cdac, rolsar_analog) are hand-written SPICE in netlist/, and the logic is rtl/sar_ctrl.sv.

## Results

Every figure below is from the schematic (no layout is drawn yet), with nominal devices unless a sample count is given. The run that made each figure is named beside it.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Eight DC inputs, worst error (function_tt, dc_inputs) | 1 LSB | 0 | 0 | 0 | converter bench |
| Carry cases, codes 255 and 767 (project row) | 1 LSB | 0 | 0 | 0 | converter bench |
| Power from both supplies at 1 MS/s | 1000 uW | 147.3 | 115.9 | 187.3 | converter bench |
| Comparator input-referred noise (estimate from .noise) | 200 uV, stretch 100 | 46.4 | 32.9 | 68.8 | noise bench |
| Comparator offset sigma, 30 samples, untrimmed | 1.5 mV | 0.81 | 0.61 | 1.14 | offset bench |
| Decision time at 1 mV | 8 ns | 3.41 | 3.40 | 3.83 | decide bench |
| Largest npn13G2 Vce | 1.5 V | 1.001 | 1.038 | 0.842 | vce bench |
| Largest reverse Vbe | | 1.364 | 1.278 | 1.401 | vce bench |
| Test mode, correct decisions of 8 | 8 | 8 | 8 | 8 | testmode bench |
| Level-shifter delay, vdda 2.97 / 3.63 V (project row) | 5 ns | 1.88 / 1.63 | 1.95 / 1.80 | 2.09 / 1.77 | shifter bench |
| MSB driver time constant (project row) | 1.2 ns | 0.54 | 0.65 | 0.43 | driver bench |
| Time from top_switch opening to input_tg opening (project row) | at least 20 ns | 42.1 | 42.2 | 42.0 | converter bench |
| SNDR at -1 dBFS (model) | 58 dB, stretch 60 | not built | | | |
| Model against transistors | 1 LSB | not built | | | |

The figures are those of the CI run of `signoff run signoff/rolsar.toml` on the schematics as committed (its table is build/signoff/rolsar/spec/table.md), except the reverse Vbe, which the vce bench prints without a row and which comes from `signoff sim signoff/rolsar.toml vce --corner tt,ss_cold,ff_hot` on the same schematics. The offset figures are the sigma of 30 seeded mismatch samples a corner. Power counts the transistor supplies of the analog blocks and the kit cells that buffer the logic, but not sar_ctrl itself, which is co-simulated. The logic bench, the reset test and the OpenROAD flow are not built yet, and every open item is listed in signoff/pending.

Three cases from the plan's review are benches with rows that fail today, and they stand in signoff/pending until their fixes are built:

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Vce with the clock stopped for 3 ms (clock_stop_vce) | 1.5 V | 1.53 | 1.68 | 1.27 | clock_stop bench |
| Current from vref while vdd is absent (power_up_vref) | 1 uA | 877 | 870 | 876 | power_up bench |
| Current into an input while vdd is absent (power_up_input) | 1 uA | 438 | 435 | 437 | power_up bench |

The eight inputs sit at the centres of codes 12, 150, 290, 430, 594, 734, 874 and 1012, and every one converts to its own code at all three corners, as do the carry cases at the centres of codes 255 and 767.

The converter bench prints cpu_s_per_us, the mean analysis time of its decks divided by the simulated time. One simulated microsecond of the whole converter costs about 130 CPU seconds at tt when the decks have the cores to themselves (150 to 189 s for 1.26 us a deck, four decks at a time), and 273 s in the CI run, where three corners of ten decks and the test-mode decks shared the eight cores. The whole CI run took 1311 s (22 minutes) on eight cores.

## One conversion

![One conversion at tt](doc/plots/conversion_tt.png)

The plot comes from the converter bench's own run at tt (`make plot`), for the input at the centre of code 594. The top trace is the top-plate difference seen by the comparator, with a dot where the latch fires for each of the ten bits. The preamplifier output grows from balance for about 40 ns before each decision and is shorted back to zero as soon as the latch has decided, so that each decision starts from balance.

## Set-up

The project needs ngspice 45 with XSPICE and vlnggen, xschem, Verilator, Python 3 with NumPy (and matplotlib for `make plot`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the logic model, converts the eight inputs at the typical corner and prints their codes |
| `make test` | builds everything from source and runs the tests |
| `make schematics` | writes the leaf schematics again from xschem/draw |
| `make plot` | one conversion at tt drawn into doc/plots/conversion_tt.png |
| `signoff run signoff/rolsar.toml` | the whole sign-off, every corner (CI runs this) |

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
