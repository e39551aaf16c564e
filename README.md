# rolsar

rolsar is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2. It converts the laser-bias and received-power monitor voltages of an optical transceiver's diagnostics monitor. The input is sampled on the bottom plates of two binary cap_cmim arrays whose top plates sit at 1.5 V. The search uses an npn13G2 preamplifier, an sg13_hv StrongARM latch and a down-shifter into the 1.2 V logic. The bipolar input pair sets the comparator noise, which is the converter's main figure.

Full scale is 2.0 V peak-to-peak differential around a 0.5 V input common mode, from a 1.0 V reference, so one LSB is 1.953 mV. The output code is offset binary, 511 at zero input.

## Block diagram

```
 vinp -1k-[input_tg x11]-+- bottom plates P ==[cap_array P]== top_p --+--[top_switch]-- vcm (1.5 V)
 vref -50R-[vref_switch]-vref_p-[bp_driver x11]+ <-[drive_enable]    |
              ^ vdd_ok <-[vdd_watch]                                 +--> inn  [preamp]-[latch]-[down_shifter]--> dec_p, dec_n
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
| bp_driver | vdd | tri-state driver, vref or vss onto bit 9's or bit 8's bottom plates; the pull-down is an sg13_lv switch over an sg13_hv NMOS, so it barely leaks while the input tracks |
| bp_driver_small | vdd | the same for bits 7 to 0 and the dummy, a fifth of the size, so one side's drivers leak under 1 uA against the 1.0 V rail from a vdd of 0.96 V at ff_hot |
| drive_enable | vdd | enables a side's eleven drivers only once input_tg's gate is off and its complement is high (break before make), so a missing vdda keeps them off |
| vref_switch | vdda | sg13_hv NMOS from the vref pin to one side's driver rail, open until vdd_ok |
| input_tg | vdda | sg13_hv NMOS from the input to one bottom plate; no PMOS, so an input meets no well on vdda |
| top_switch | vdda | sg13_hv NMOS from vcm to the top plate |
| preamp | vdda | 32 + 32 npn13G2 units, sg13_hv cascodes, rppd loads, an 8 uA tail steered between the pair and a dump device that parks the tail node just below its running level, equalising and output reset switches, keep-alive sinks, and a settle timer that holds the pair at balance for about 10 ns after each falling clock edge |
| latch | vdda | sg13_hv StrongARM with a current-limited tail and a done output |
| down_shifter | vdda to vdd | dec_p and dec_n, both 1 in reset, one falls on a decision |
| up_shifter | vdd to vdda | four of them (smp_top, smp_in, pre_en, lat), with leakers that hold the tracking state without vdd, and a fifth with its input on vdd that says vdd is present |
| vdd_watch | vdda | self-biased comparator of vdd against vref, ANDed with the fifth up_shifter: vdd_ok rises about 25 mV above vref and falls near vref, slowly on and quickly off |
| bias | vdda | ibias mirror, a 2 uA diode leg with its own decoupling capacitor for each consumer (tail, settle timer ramp, latch limiter, keep-alive sinks and clk_watch), and a cascode gate referred to vcm |
| clk_watch | vdd | two timing capacitors, one for each clock phase, discharged by sinks from the keep-alive bias leg; clk_lost rises after about 440 ns without an edge |
| sar_ctrl | vdd | SystemVerilog sequencer, 12 clocks a conversion, serial test mode; rst_n and clk_lost assert at once and release through two flops, and clk_lost resets the sequencer alone |

Leaf cells are xschem schematics in xschem/, drawn as wired circuits with a note on each device's size, and the build netlists them with xschem. Repeated npn13G2 units are vector instances (QP[32:1], QN[32:1]), which netlist as separate devices with their own mismatch draws. The levels above them (comparator_core, cdac, rolsar_analog) are hand-written SPICE in netlist/, and the logic is rtl/sar_ctrl.sv.

## Results

Each figure names its source: the Python model, the schematic, or the drawn and extracted comparator core (comparator_core is drawn in Magic; the rest of the converter is simulated from its schematics). Unless another run is named, the figures come from one run of .ci/run on a clean clone of commit 51dac45, with HOME empty: `signoff run` ended SIGNOFF PASS on signoff/comparator_core.toml and SIGNOFF OPEN on signoff/rolsar.toml, where the one failing row, noise_margin, is on the pending list. Its spec check took 2732 s, and the whole run 3121 s on eight cores. Its tables are build/signoff/*/spec/table.md. doc/datasheet.rst carries the same figures with their operating conditions.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Eight DC inputs, worst error (function_tt, dc_inputs) | 1 LSB | 0 | 0 | 0 | extracted | converter |
| Carry cases, codes 255 and 767 (project row) | 1 LSB | 0 | 0 | 0 | extracted | converter |
| Inputs 0.25 LSB either side of the threshold of code 512, wrong codes (project row) | 0 | 0 | 0 | 0 | extracted | converter |
| Inputs 0.25 LSB either side of the thresholds of codes 595 and 13, wrong codes (project row) | 0 | 0 | 0 | 0 | extracted | converter |
| Centres of codes 12, 594 and 1012 at 40% and at 60% duty, worst error (project row) | 0 LSB | 0 | 0 | 0 | extracted | converter |
| Gain at firing of the last two bits at 40, 50 and 60% duty, least, over the noise bench's gain (project row) | at least 0.8 | 8.931 / 7.596 = 1.176 | 11.662 / 10.145 = 1.150 | 6.392 / 5.373 = 1.190 | extracted | converter |
| Largest change of the tail current while the pair conducts, one conversion at 40, 50 and 60% duty (project row) | 2% | 0.69 | 0.80 | 0.61 | extracted | converter |
| Spread of the settle timer's release over the ten bits (project row) | 1 ns | 0.50 | 0.43 | 0.59 | extracted | converter |
| Power from both supplies at 1 MS/s (spec 1000 uW; project row 300 uW at tt) | 1000 uW, 300 uW | 208.1 | 165.3 | 263.0 | extracted | converter |
| Comparator input-referred noise at the last bit's firing, worse duty limit (estimate from .noise) | 200 uV, stretch 100 | 85.7 | 64.3 | 122.9 | extracted | noise |
| The same against the project's margin row, **unmet, pending** | 80 uV | 85.7 | 64.3 | 122.9 | extracted | noise |
| Comparator offset sigma at the last firing, worse duty limit, 30 samples, untrimmed | 1.5 mV | 0.89 | 0.70 | 1.23 | extracted | offset |
| Decision time at 1 mV | 8 ns | 3.62 | 3.71 | 3.95 | extracted | decide |
| The core's own decision time (comparator_core.toml, project row) | 8 ns | 3.74 | 3.78 | 4.12 | extracted | decide_core |
| Largest npn13G2 Vce | 1.5 V | 0.990 | 1.032 | 0.826 | extracted | vce |
| SNDR at -1 dBFS, worst of 10 mismatch draws | 58 dB, stretch 60 | 60.48 | 60.57 | 60.46 | model | model |
| Model against transistors, eight inputs (model_agreement 1 LSB; model_exact, project row, 0) | 1 LSB, 0 | 0 | 0 | 0 | model, extracted | converter |
| Tester on the model: largest weight error / offset error | | 0.017 LSB / 0.008 mV | 0.017 LSB / -0.0001 mV | 0.039 LSB / 0.009 mV | model | model |
| Test mode, correct decisions of 8 | 8 | 8 | 8 | 8 | extracted | testmode |
| Codes 0 and 1023 against the opposite full-scale input (project row) | 2 | 2 | 2 | 2 | extracted | testmode |
| Largest reverse Vbe in those frames (project row) | 1.5 V | 1.315 | 1.209 | 1.354 | extracted | testmode |
| Vce with the clock stopped 3 ms in either phase (project row) | 1.5 V | 1.002 | 1.035 | 0.839 | extracted | clock_stop |
| First conversion after a 1.5 us stop in either phase, error (project row) | 1 LSB | 0 | | | extracted | clock_return |
| Current from vref / into an input while vdd is absent (project rows) | 1 uA | 0.0019 / 0.064 | 0.0019 / 0.070 | 0.016 / 0.072 | extracted | power_up |
| Current from vref / into an input while vdda is absent, every pin at 0.3 V, tracking and converting (project rows) | 1 uA | 0.00005 / 0.00002 | 0.00004 / 0.000009 | 0.0015 / 0.0021 | extracted | power_up |
| Current into vinp held at 1.0 V while vdda is absent (project row) | 1 uA | 0.00002 | 0.000009 | 0.0025 | extracted | power_up |
| Largest current from vref / into an input through either supply's rise and fall and a brown-out of vdd to 0.7 V, 5 us meter (project rows) | 1 uA | 0.47 / 0.48 | 0.34 / 0.52 | 0.94 / 0.42 | extracted | power_up |
| vdd at which vdd_ok rises, lowest / highest (project rows) | at least 0.9 V / at most 1.05 V | 1.026 / 1.028 | 1.021 / 1.023 | 1.032 / 1.035 | extracted | power_up |
| vdd at which vdd_ok falls in a brown-out (project row) | at least 0.9 V | 0.997 | 0.997 | 0.997 | extracted | power_up |
| First conversion after a vdd dip to 0.7 V mid-conversion, read 3 us after the dip, error (project row) | 0 LSB | 0 | | | extracted | brown_out |
| Break before make, input_tg off to the first driver gate (project row) | at least 0.5 ns | 1.15 | 1.55 | 1.02 | schematic | converter |
| The same at vdda 2.97 / 3.63 V (project row) | at least 0.5 ns | 1.32 / 1.05 | 1.61 / 1.35 | 1.30 / 1.01 | schematic | shifter |
| Level-shifter delay, vdda 2.97 / 3.63 V (project row) | 5 ns | 1.92 / 1.65 | 1.99 / 1.83 | 2.12 / 1.79 | schematic | shifter |
| MSB driver time constant, through the vref_switch (project row) | 1.2 ns | 0.63 | 0.70 | 0.55 | schematic | driver |
| vref_switch on-resistance at 1.0 V (project row) | 10 ohm | 6.25 | 6.48 | 7.04 | schematic | driver |
| Time from top_switch opening to input_tg opening (project row) | at least 20 ns | 33.5 | 33.6 | 33.5 | schematic | converter |
| clk_watch trip time, clock stopped low / high (project rows) | 200 to 1000 ns | 423 / 423 | 431 / 431 | 410 / 410 | schematic | clk_watch |
| clk_watch false trips at 12 MHz, 40% and 60% duty (project row) | 0 | 0 | 0 | 0 | schematic | clk_watch |
| clk_watch supply current (project row) | 1 uA | 0.25 | 0.22 | 0.36 | schematic | clk_watch |
| clk_watch sink over reset-switch leakage (project row) | at least 10 | 35154 | 118203 | 978 | schematic | clk_watch |
| Logic bench failures | 0 | 0 | | | RTL | logic |
| Outputs unknown after reset (Icarus) | 0 | 0 | | | RTL | reset |
| Flow: route violations / worst setup / worst hold slack, slow and fast corners, 5% derate | 0 / at least 0 / at least 0 ns | 0 / 15.62 / 0.11 | | | OpenROAD | flow |
| Flow: worst recovery / removal slack of the asynchronous resets (project rows) | at least 0 ns | 39.84 / 0.18 | | | OpenROAD | flow |
| CI wall time on a clean clone, eight cores (project target) **unmet, pending** | 1800 s | 3121 s | | | | .ci/run |

Rows judged at tt alone (power_margin, clock_return, brown_out, and the logic and flow rows) print their other corners' figures in the same run where a bench makes them. The converter bench runs 22 decks a corner: the eight code centres, the two carry cases, inputs 0.25 LSB either side of the thresholds of codes 512, 595 and 13 at 50% duty, and the centres of codes 12, 594 and 1012 at 40% and at 60% duty. Every one of them converted to its own code at every corner in this run. The gain at firing is the preamplifier's output difference over its input at the instant the latch fires, printed for every bit of the code-594 conversions; the last two bits' least is set against the gain through which the noise bench refers its noise, taken by the converter bench from the noise bench's own deck.

The noise and offset benches run a sequence of ten firings for the centre of code 12 at 40% and at 60% duty and take the last firing, the worse duty counting. The noise figure refers the preamplifier's settled output noise and the latch's input noise (the extracted core held in its integration phase) through the gain at that firing, and it is an estimate from .noise, since ngspice's devices are silent in a transient. It is over the project's 80 uV row at tt and ff_hot, and over the 100 uV stretch at ff_hot; the design notes record three attempts. The offset figures are the sigma of 30 seeded mismatch samples a corner; the mean of the same 30 printed samples, taken from the run's logs, is -0.18 mV at tt, -0.18 mV at ss_cold and -0.15 mV at ff_hot (the offset bench prints each sample's figure, and the mean is not one of the bench's rows). Power counts the transistor supplies of the analog blocks and the kit cells that buffer the logic, but not sar_ctrl itself, which is co-simulated. The SNDR row takes its parameters from short decks at the same corner (bit weights, top-plate capacitance, comparator noise and offset, driver time constant, settling time, base current, on-time and the input pins' leakage through the 1 kohm source) and the kit's cap_cmim mismatch in ten seeded draws.

### Power in either order

vdd and vdda may come up and go down in either order, with rst_n low while vdda rises, until vdda, vcm and ibias are at their levels. The power_up bench runs four cases at every corner: vdda first with balanced and with full-scale inputs (vdd absent, then vdd's rise, a brown-out to 0.7 V and back, vdd falling and vdda falling), and vdd first with every pin at 0.3 V and with vinp held at 1.0 V (vdda absent while the converter tracks and while it converts, then vdda's rise, and every supply falling). With vdda absent the drivers stay off, since drive_enable senses input_tg's gate on vdd, and input_tg has no PMOS whose well an input could forward-bias. vdd_ok comes from vdd_watch, which compares vdd with vref: it rises at 1.021 to 1.035 V and falls at 0.997 V, where the bit-sized drivers hold against the 1.0 V rail. The currents through the ramps are read through a 5 us meter, since each reference-switch edge moves a few pC through the switch's own capacitance (peaks of 31 to 40 uA for some nanoseconds, printed by the bench); the largest is 0.94 uA from vref at ff_hot, as vdd falls through vdd_ok's threshold. Most of the input figure is the arrays' own displacement current while vcm rises or falls over 20 us (6.5 pF at 75 mV/us), not a path from vref. The brown_out bench dips vdd to 0.7 V for 1 us in mid-conversion at tt; vdd_ok is back at 90% of vdda 2.3 us after the dip, and the first frame that starts 3 us after it converts the centre of code 594 exactly. Frames under way meanwhile are wrong, and valid still marks them, since sar_ctrl does not see vdd_ok.

### The drawn core

comparator_core is drawn again for the parked tail, the split bias ports and the layout review's repairs: shielded base lines, a substrate ring contacted to vss on every side, the latch's cross-coupled pairs with their drains shared alike and end dummies, and the output shield over its whole span. It is 25732.74 um^2 (signoff's comparator_core.area_um2) and carries 966.86 fF of extracted wiring (comparator_core.wiring_fF). Its own configuration passes DRC in the kit's KLayout deck, LVS, extraction and its decision-time row, and the planted layout fault fails its LVS. That deck reports the space beside a wide line (M1.e, M1.f, Mn.e and Mn.f) only where the line beside it is narrow, so the tests also run `python3 layout/wide_space.py build/layout/comparator_core.gds`, which checks those rules on Metal1 to Metal5 and finds no place under them in the core. It finds the 72 places under M2.e of a planted fault that draws the array's near collector lines 0.23 um from the npn13G2 emitter metal (tests/test_wide_space.py). The benches simulate signoff's extraction with selft=0 put back on the npn13G2 and the 36 all-vss dummy npn13G2 left out (see the design notes). The coupling between each base and each collector in that extraction (`python3 layout/coupling.py build/layout/comparator_core.pex.spice --pair inp xpreamp_colp ...` after `make all`):

| Base | Collector colp | Collector coln |
|---|---|---|
| inp | 0.542 fF | 0.003 fF |
| inn | 0.003 fF | 0.542 fF |

The two collectors share 35.27 fF, and each base carries 131 fF of wiring in all, most of it to the shields. The schematic-to-extracted comparison of noise, offset and decision time was made for the first drawing and has not been run again on this one; the comparator figures in the table above are on the extracted core.

![The drawn comparator core](doc/plots/comparator_core.png)

The npn array (32 + 32 units in a checkerboard, inside a ring of dummies) sits at the bottom with the rppd loads under it, the preamplifier's transistors and load capacitors above and to the right, and the latch and down-shifter, mirrored about the array's axis, at the top (`make plot-layout`).

### The model and the tester

The model bench prints the SNDR of each of ten mismatch draws, the worst (the row), the SNDR with the simulated weights alone, the ideal 60.97 dB, and INL and DNL from a slow ramp. At tt the simulated weights give INL 0.24 LSB and DNL 0.18 LSB, and the worst draw 0.34 and 0.31 LSB.

![Model spectrum](doc/plots/model_spectrum_tt.png)

The tester's procedure recovers the model's ten weights and its offset by forced-code search, noise on, to the figures in the table. On transistors it runs as `make tester`, outside CI, because its four whole-converter decks take about 400 s of analysis each. At tt, on the extracted core, it gave thresholds of -499.27, -1.22, 0.73 and 500.73 mV for codes 256, 511, 512 and 768, so an MSB weight of 512 LSB, a bit-8 weight of 256 LSB, a mid-scale step of 1 LSB and an offset of -0.24 mV, to the 0.25 LSB steps of its input ladder.

### Logic

sar_ctrl passes its self-checking bench (132578 checks over 459 conversions, 116 test decisions, 36 clock parks and 16 releases of rst_n or clk_lost from 1 ns to 1 ps either side of a rising clock edge, each followed by a whole frame) and the Icarus reset test. rst_n and clk_lost assert the resets at once and release them through two flops, and the flow times recovery and removal. The stock OpenROAD flow places and routes it in 4385 um^2 of cells (294 cells).

### Crossings and CPU

Each block's shortest bench was also run once at five crossings that the corners leave out (slow and cold with fast passives, fast and hot with slow passives, fast and hot at the lowest supplies, 125 C with the slow HBT, and ss at -40 C with vdda 3.63 V), on the extracted core at commit ca72401 (`make crossings`), with the converter's centres of codes 12, 594 and 1012 at 50% and 60% duty at two of them. doc/crossings.rst gives the figures and what did not run. Every row that ran held there, except that at 125 C with the slow HBT the centre of code 12 converts to 13 (within the DC row's 1 LSB, but not the duty_limits row's 0 LSB, which CI holds at the three corners), and the noise at the last firing reaches 164 uV (under 200 uV, over the stretch). The power_up bench stopped short in one case at two crossings. Inputs 0.25 LSB either side of the thresholds of codes 256 and 768 also convert to their own codes at all three corners (`make thresholds`, on the netlists of commit d32f5f0).

The converter bench prints cpu_s_per_us, the mean analysis time of its decks divided by the simulated time. One simulated microsecond of the whole converter costs about 39 CPU seconds when the decks have the cores nearly to themselves (`signoff sim signoff/rolsar.toml converter --corner tt,ss_cold,ff_hot` on commit 3c9fce4, before the core was drawn), and 139 to 151 s in the CI run above (its converter bench's cpu_s_per_us at the three corners), where three corners of 22 decks (two at a time for each corner) shared the eight cores with the other benches; counted every 2 s through that run, up to 16 ngspice processes ran at once, 9.3 on average. The project's target of 30 minutes for the whole CI run is not met (3121 s), and it stays on the pending list: the converter's 66 conversion decks alone took 180 CPU-minutes of analysis in the CI run of ca72401, three quarters of what eight cores give in 30 minutes.

## One conversion

![One conversion at tt](doc/plots/conversion_tt.png)

The plot comes from the converter bench's own run at tt (`make plot`), for an input 0.25 LSB below the threshold of code 512, which converts to 511. The shaded spans mark where the pair integrates. Each starts about 12.3 ns after the falling clock edge (11.9 ns at the MSB), once the DAC has settled, and ends when the latch has decided. The bottom panel shows the MSB decision: the residue settles within 0.1 LSB before the pair is released.

![One conversion at 60% duty and ff_hot](doc/plots/conversion_duty60_ff_hot.png)

The second plot is the shortest low phase that the datasheet allows: 60% duty at ff_hot, centre of code 594 (`make plot-duty`). The pair conducts for 22 ns before each firing (labelled in the second panel), and its outputs leave their rest level as soon as it is released. The late bits decide 0.5 to 5 mV residues with a gain at firing of about 7.

## A stopped clock

![Clock stopped and returning at tt](doc/plots/clock_return_tt.png)

The plot comes from the clock_return bench at tt (`make plot-clock`). The clock stops mid-conversion, low on the left and high on the right, for 1.5 us. About 440 ns later clk_lost rises, the sequencer goes back to tracking (smp_top high, pre_en low, DAC code 0) and the top plates return to vcm. When the clock returns, clk_lost falls within a phase, sar_ctrl starts a fresh frame, and the first complete conversion gives code 594 for an input at the centre of code 594, with valid marking it.

## Set-up

The project needs ngspice 45 with XSPICE and vlnggen, xschem, Verilator, Icarus Verilog, Magic and KLayout (with its Python module in `$PYTHON_EXE` for `make plot-layout`), the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with NumPy and the klayout module (for layout/wide_space.py and its tests; matplotlib for the plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list (signoff/pending).

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and the logic model, converts the eight inputs at the typical corner and prints their codes |
| `make test` | builds everything from source and runs the tests |
| `make plot` | one conversion at tt drawn into doc/plots/conversion_tt.png |
| `make plot-duty` | one conversion at 60% duty and ff_hot drawn into doc/plots/conversion_duty60_ff_hot.png |
| `make thresholds` | inputs 0.25 LSB either side of the thresholds of codes 256 and 768, every corner (outside CI) |
| `make plot-clock` | the clock_return run at tt drawn into doc/plots/clock_return_tt.png |
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml (outside CI), see doc/crossings.rst |
| `make layout` | draws comparator_core in Magic into build/layout |
| `python3 layout/wide_space.py build/layout/comparator_core.gds` | the space beside wide lines (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck passes where both lines are wide; run by the tests |
| `make plot-layout` | the drawn core into doc/plots/comparator_core.png |
| `make plot-model` | the model's spectrum and linearity at tt into doc/plots |
| `make tester` | the tester's thresholds on transistors at tt (outside CI) |
| `signoff run signoff/comparator_core.toml` | DRC, LVS, extraction and the core's own row |
| `signoff run signoff/rolsar.toml` | the whole sign-off, every corner (CI runs this) |

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.
