PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

LEAVES := cap_array bp_driver bp_driver_small drive_enable vref_switch input_tg top_switch preamp latch down_shifter up_shifter bias clk_watch vdd_watch
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean test convert plot plot-duty plot-clock plot-layout plot-model thresholds crossings tester

all: netlists cosim layout build/layout/comparator_core.spice build/layout/comparator_core.pex.spice

# NETLISTS
# xschem wants a private .xschem folder, and runs started together can drop
# their netlist unless the undo buffer stays in memory.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

# LAYOUT SCHEMATIC
# The drawn core's schematic for LVS and simulation: the three leaf netlists
# as real subcircuits, then the level above them.
CORE_LEAVES := preamp latch down_shifter

build/layout/comparator_core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) netlist/comparator_core.spice
	@mkdir -p build/layout
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(CORE_LEAVES:%=build/xschem/%.spice) > $@
	cat netlist/comparator_core.spice >> $@

# The extraction that the benches simulate: signoff's own, with selft=0 put
# back on every npn13G2 as the schematic has it, and without the 36 dummy
# npn13G2 whose four terminals all sit on vss. The dummies carry no current and
# no charge, and they cost about a tenth of each converter deck's time.
build/layout/comparator_core.pex.spice: layout build/layout/comparator_core.spice
	signoff extract layout/extract.toml > build/layout/extract.log 2>&1
	sed -E -e '/^X[^ ]+ vss vss vss vss npn13g2 /d' -e 's/^(X[^ ]+ .* npn13g2 nx=1)$$/\1 selft=0/' build/extracted/comparator_core.spice > $@
	@test "$$(grep -c 'npn13g2 nx=1 selft=0$$' $@)" = "$$(grep -ci ' npn13g2 ' $@)"
	@test "$$(grep -ci ' npn13g2 ' $@)" = 64

# CHECKS
test: all
	python3 -m pytest -q tests

# signoff sim exits 1 while a row of the bench is open (model_agreement has
# no model yet), so these targets judge the bench's own output instead.
convert: all
	mkdir -p build
	-signoff sim signoff/rolsar.toml converter --corner tt --out build/convert > build/convert.log 2>&1
	grep -E '^converter tt: code_' build/convert.log | tr ',' '\n'

# Outside CI: quarter-LSB inputs at the thresholds of codes 256 and 768.
thresholds: all
	-signoff sim benches/thresholds.toml thresholds --corner tt,ss_cold,ff_hot --out build/thresholds > build/thresholds.log 2>&1
	grep -E '^thresholds ' build/thresholds.log | tr ',' '\n'

# Outside CI: each block's shortest bench at the crossings of benches/crossings.toml.
CROSSINGS := ss_cold_fast_passives,ff_hot_slow_passives,ff_hot_low_supply,tt_hot_slow_hbt,ss_cold_split

crossings: all
	-for bench in decide noise vce driver shifter dac_units clk_watch power_up clock_stop; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench; done > build/crossings.log 2>&1
	-signoff sim benches/crossings.toml base_charge --corner tt_hot_slow_hbt --out build/crossings/base_charge >> build/crossings.log 2>&1
	-signoff sim benches/crossings.toml testmode --corner tt_hot_slow_hbt,ff_hot_slow_passives --out build/crossings/testmode >> build/crossings.log 2>&1
	-signoff sim benches/crossings.toml duty_codes --corner tt_hot_slow_hbt,ff_hot_low_supply --out build/crossings/duty_codes >> build/crossings.log 2>&1
	grep -E '^[a-z_]+ [a-z_]+: ' build/crossings.log

# Outside CI: the tester's forced-code thresholds on transistors at tt.
tester: all
	-signoff sim tester/transistors.toml tester_thresholds --corner tt --out build/tester > build/tester.log 2>&1
	grep -E '^tester_thresholds ' build/tester.log | tr ',' '\n'

plot-model: all
	-signoff sim signoff/rolsar.toml model --corner tt --out build/plot-model > build/plot-model.log 2>&1
	cd benches && python3 plot_model.py ../build/plot-model ../doc/plots/model_spectrum_tt.png ../doc/plots/model_linearity_tt.png tt

plot-layout: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/comparator_core.gds doc/plots/comparator_core.png

plot-clock: all
	-signoff sim signoff/rolsar.toml clock_return --corner tt --out build/plot-clock > build/plot-clock.log 2>&1
	cd benches && python3 plot_clock_return.py ../build/plot-clock ../doc/plots/clock_return_tt.png

plot: all
	-ROLSAR_CASES=below_512 signoff sim signoff/rolsar.toml converter --corner tt --out build/plot > build/plot.log 2>&1
	cd benches && python3 plot_conversion.py ../build/plot ../doc/plots/conversion_tt.png below_512 tt

# One conversion at the short low phase: 60% duty at ff_hot.
plot-duty: all
	-ROLSAR_CASES=duty60_code_594 signoff sim signoff/rolsar.toml converter --corner ff_hot --out build/plot-duty > build/plot-duty.log 2>&1
	cd benches && python3 plot_conversion.py ../build/plot-duty ../doc/plots/conversion_duty60_ff_hot.png duty60_code_594 ff_hot

# LOGIC
# vlnggen names its library after a .v source only, and calls it .so for .sv
# sources, so the library is renamed after the build.
COSIM_RTL := rtl/sar_cosim.sv rtl/sar_ctrl.sv

.PHONY: cosim

cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: $(COSIM_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module sar_cosim $(COSIM_RTL:%=$(CURDIR)/%) \
	  </dev/null >vlnggen.log 2>&1
	mv build/cosim/.so $@

# LAYOUT
# The top cell reads the sub-cells' .mag files, so the scripts run in this order.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout:
	@mkdir -p build/layout
	$(MAGIC) layout/preamp.tcl </dev/null >build/layout/preamp.log 2>&1
	$(MAGIC) layout/latch.tcl </dev/null >build/layout/latch.log 2>&1
	$(MAGIC) layout/comparator_core.tcl </dev/null >build/layout/comparator_core.log 2>&1
	@test -s build/layout/comparator_core.mag && test -s build/layout/comparator_core.gds
