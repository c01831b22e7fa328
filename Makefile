# akari front-end build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := hbt_stage hbt_bias ota_fc cf_bank injector cmp_os bias_gen lvl_up lvl_dn
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/akari.toml
CORE := signoff/core.toml

.PHONY: all netlists model demo check test signoff calib-demo plots cells-record crossings cosim-smoke model-records cmp-range ramps clean
all: netlists cosim model layout demo

# NETLISTS
netlists: $(NETLISTS)

# xschem comments out the .subckt lines of the cell it netlists, and runs that
# start together need their own undo store.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(abspath build/netlist) -N $*.spice $< > build/netlist/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

include rtl/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc

# CHANNEL MODEL
model: build/model/akari_fe.osdi

build/model/akari_fe.osdi: model/akari_fe.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# SINGLE PHOTOELECTRON AT TYPICAL
# Its own configuration asks only for the figures that the run shows.
demo: netlists cosim layout
	signoff sim benches/demo.toml single_pe --corner tt --at cd=10n --samples 0 --out build/signoff/demo

# TESTS AND SIGN-OFF
test:
	tclsh tests/all.tcl

signoff: netlists cosim model layout
	signoff run $(CONFIG)
	signoff run $(CORE)

check: netlists cosim model layout
	tclsh tests/all.tcl; status=$$?; \
	signoff run $(CONFIG); channel=$$?; \
	signoff run $(CORE); core=$$?; \
	exit $$(( status || channel || core ))

clean:
	rm -rf build

# CALIBRATION DEMONSTRATION (outside CI): tt, 5 nF, R_S = 0.5 ohm
calib-demo: netlists cosim
	signoff sim benches/calib_demo.toml fe --corner tt --at cd=5n --samples 0 --out build/signoff/calib-demo

# DATASHEET PLOTS from the fe runs of the last sign-off run and the model
# records; RUN names that run on the plots
RUN ?= local sign-off run
plots:
	tclsh benches/plots.tcl build/signoff/akari/spec build/records/model doc/plots "$(RUN)"

# CELL RECORDS (outside CI, no row reads them)
cells-record: netlists
	signoff sim $(CONFIG) cfstep cmp lvl injector bias_gen --out build/signoff/cells-record

# COMPARATOR INPUT RANGE (outside CI): the test steps at every code on fixed
# levels from 1.1 to 2.4 V, at each corner, nominal
CMP_LEVELS := 1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8,1.9,2.0,2.1,2.2,2.3,2.4
JOBS ?= 2
cmp-range: netlists
	signoff sim $(CONFIG) cmp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 \
	  --at level=$(CMP_LEVELS) -j $(JOBS) --out build/signoff/cmp-range

# SUPPLY RAMPS (outside CI): start-up with a 1 us and a 1 ms ramp at the cold corners
ramps: netlists cosim layout
	signoff sim benches/ramps.toml startup_ramp_1u startup_ramp_1m --corner ss_cold,ff_cold \
	  --samples 0 -j 2 --out build/signoff/ramps

# CROSSINGS (outside CI): the level shifters with 1.08 V logic against a 3.6 V
# supply, each block's shortest bench at the corners that the sign-off corners
# do not pair, power-down entered from run mode fast and hot at 3.6 V, and
# the tile with 10 nH in series
CROSSINGS := benches/crossings.toml
crossings: netlists cosim layout
	@# every command runs, and the target fails if any of them did: power at
	@# ff_passive_wcs is taken at 3.6 V, where supply_power prints a miss
	status=0; \
	signoff sim $(CONFIG) lvl --corner ss_hot,ss_cold --at vdd=3.6 --out build/signoff/crossings/lvl || status=1; \
	signoff sim $(CROSSINGS) ota cmp startup wake supply power injector bias_gen cfstep lvl \
	  --corner ff_hot_low,ss_passive_bcs,ff_passive_wcs --samples 0 --out build/signoff/crossings/blocks || status=1; \
	signoff sim $(CROSSINGS) wake --corner ff_hot_low --at vdd=3.6 --samples 0 \
	  --out build/signoff/crossings/wake_high || status=1; \
	signoff sim $(CROSSINGS) fe --corner ff_hot_low,ss_passive_bcs,ff_passive_wcs --at cd=10n \
	  --samples 0 --out build/signoff/crossings/fe || status=1; \
	signoff sim $(CROSSINGS) fe_ring --corner ff_hot_low,ss_passive_bcs,ff_passive_wcs --at cd=2n \
	  --samples 0 --out build/signoff/crossings/fe_ring || status=1; \
	signoff sim $(CROSSINGS) fe_inductance --corner tt,ff_cold --at cd=5n \
	  --samples 0 --out build/signoff/crossings/fe_inductance || status=1; \
	exit $$status

# LOGIC UNDER D_COSIM ALONE (outside CI); the deck names the library relative to its folder
cosim-smoke: cosim
	mkdir -p build/smoke
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/smoke/
	ln -sfn .. build/smoke/build
	cd build/smoke && PDK=ihp-sg13g2 ngspice -b ../../benches/cosim_smoke.sp > cosim_smoke.log 2>&1
	grep -E '^(low|high|forced)_|^failures ' build/smoke/cosim_smoke.log

# MODEL RECORDS (outside CI): the C_D sweep, the noise spectrum from 1 Hz to
# 1 GHz and the peak from 1 to 100 photoelectrons, at every corner
model-records: netlists model layout
	rm -rf build/records/model
	signoff sim benches/records.toml model_records --corner tt,ss_hot,ss_cold,ff_cold \
	  --samples 0 --out build/signoff/records
