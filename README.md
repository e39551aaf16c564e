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

Leaf cells are xschem schematics in xschem/. The levels above them (comparator_core, cdac, rolsar_analog) are hand-written SPICE in netlist/, and the logic is rtl/sar_ctrl.sv.

## Results

Every figure below is from the schematic (no layout is drawn yet), with nominal devices unless a sample count is given. The run that made each figure is named beside it.

RESULTS_TABLE

The converter bench runs one conversion a deck after two clocks of tracking from reset, not back-to-back conversions, to stay inside its CPU budget.

## One conversion

![One conversion at tt](doc/plots/conversion_tt.png)

PLOT_TEXT

## Set-up

The project needs ngspice 45 with XSPICE and vlnggen, xschem, Verilator, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the logic model, converts the eight inputs at the typical corner and prints their codes |
| `make test` | builds everything from source and runs the tests |
| `make plot` | one conversion at tt drawn into doc/plots/conversion_tt.png |
| `signoff run signoff/rolsar.toml` | the whole sign-off, every corner (CI runs this) |

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
