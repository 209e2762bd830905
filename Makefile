# ------------------------------------------------------------------------------
# Makefile  build, simulation and sign-off targets
# ------------------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
XSCHEM      ?= xschem
NETLIST_DIR ?= build/netlist

BLOCKS := agrella_input agrella_replica agrella_core agrella_load agrella_cmfb agrella_bias agrella_dcoc

# The kit's xschemrc, with the project's xschem/ folder appended to the symbol path.
# top_is_subckt: the schematic is written as .subckt <block> <ports in symbol order> ... .ends.
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

# xschem wants a ~/.xschem folder; a private HOME under build/ keeps the run independent
# of the user's own xschem setup (and works where HOME is empty or unset).
XSCHEM_HOME := $(CURDIR)/build/xschem_home

NETLISTS := $(BLOCKS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlist
netlist: $(NETLISTS)

# A failed or incomplete run must not leave a netlist that looks up to date.
.DELETE_ON_ERROR:

# The netlists are rewritten on every run (it takes about a second), so that a file placed in
# $(NETLIST_DIR) by other means never passes for the xschem output.
.PHONY: FORCE
FORCE:

$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym FORCE | $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl '$(XSCHEM_TCL)' -o $(NETLIST_DIR) -N $*.spice $<
	@if grep -q 'IS MISSING' $@ || ! grep -q '^\.subckt $* ' $@; then \
	  echo "netlist: $@ is incomplete (missing symbol or no .subckt $*)" >&2; exit 1; fi

$(NETLIST_DIR) $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# ---- Simulation ----------------------------------------------------------------------------
CONFIG  := signoff/agrella.toml
BENCHES := ac noise stab idle dc dcoc dcoc_loop sfdr tran codes startup
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: typ corners mc crossings windows cmstep mc-stab mc-dc mc-sfdr mc-dcoc codestep dcoc-cost test check
typ: netlist
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typ
	@cat build/typ/spec/table.md

corners: netlist
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 --out build/corners
	@cat build/corners/spec/table.md

mc: netlist
	signoff sim $(CONFIG) ac --corner tt --samples 30 --out build/mc
	@cat build/mc/spec/table.md

# Outside the sign-off (design/agrella_design.toml; CI does not run these). Tables recorded in
# doc/crossings.md with the commit that made them.
DESIGN    := design/agrella_design.toml
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_lowrc,ff_highrc

# The blocks' shortest benches at the crossings that the specification's ranges allow.
crossings: netlist layout
	signoff sim $(DESIGN) ac idle stab --corner $(CROSSINGS) --samples 0 --out build/crossings
	signoff sim $(DESIGN) sfdr --corner $(CROSSINGS) --at code=0,6,12 --samples 0 --out build/crossings_sfdr
	@cat build/crossings/spec/table.md build/crossings_sfdr/spec/table.md

# Every device's saturation margin over the signal (schematic names: --schematic), nine corners.
windows: netlist
	signoff sim $(DESIGN) windows --schematic --corner $(CORNERS),$(CROSSINGS) --samples 0 --out build/windows
	@cat build/windows/spec/table.md

# The output common mode after gain changes (review R14), the extracted core, nine corners.
cmstep: netlist layout
	signoff sim $(DESIGN) cmstep --corner $(CORNERS),$(CROSSINGS) --samples 0 --out build/cmstep
	@cat build/cmstep/spec/table.md

# The stab bench over 30 seeded mismatch samples at typical (pm_cm, vocm).
mc-stab: netlist
	signoff sim $(CONFIG) stab --corner tt --samples 30 --out build/mc_stab
	@cat build/mc_stab/spec/table.md

# The output DC levels over 30 samples at the slow-cold and fast-hot corners.
mc-dc: netlist layout
	signoff sim $(CONFIG) dc --corner ss_cold,ff_hot --samples 30 --out build/mc_dc
	@cat build/mc_dc/spec/table.md

# SFDR at codes 0, 6 and 12 over 10 samples at tt and ss_cold.
mc-sfdr: netlist layout
	signoff sim $(DESIGN) sfdr --corner tt,ss_cold --at code=0,6,12 --samples 10 --out build/mc_sfdr
	@cat build/mc_sfdr/spec/table.md

# The offset servo's residual over 30 samples at the slow-cold and fast-hot corners.
mc-dcoc: netlist layout
	signoff sim $(CONFIG) dcoc --corner ss_cold,ff_hot --samples 30 --out build/mc_dcoc
	@cat build/mc_dcoc/spec/table.md

# A gain change 12 -> 11 with 200 kHz and 20 MHz content, the servo running (review R17).
codestep: netlist layout
	signoff sim $(DESIGN) codestep --corner tt,ss_cold --samples 0 --out build/codestep
	@cat build/codestep/spec/table.md

# Bandwidth and SFDR with the servo in place and with it removed, at tt and ss_hot (review R18).
dcoc-cost: netlist layout
	signoff sim $(DESIGN) ac --corner tt,ss_hot --samples 0 --out build/dcoc_cost/with
	signoff sim $(DESIGN) sfdr --corner tt,ss_hot --at code=0,6,12 --samples 0 --out build/dcoc_cost/with_sfdr
	signoff sim design/agrella_dcoc_removed.toml ac --corner tt,ss_hot --samples 0 --out build/dcoc_cost/removed
	signoff sim design/agrella_dcoc_removed.toml sfdr --corner tt,ss_hot --at code=0,6,12 --samples 0 --out build/dcoc_cost/removed_sfdr
	@cat build/dcoc_cost/with/spec/table.md build/dcoc_cost/with_sfdr/spec/table.md \
	  build/dcoc_cost/removed/spec/table.md build/dcoc_cost/removed_sfdr/spec/table.md

test:
	python3 -m pytest -q tests

# The sign-off: only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
# item that failed stands in signoff/pending, which is printed after the run.
check: netlist layout model logic test
	signoff run signoff/agrella_core.toml
	signoff run $(CONFIG)
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# ---- Drawn core (layout/agrella_core.tcl, signoff/agrella_core.toml) ----------------------------
#   make layout    the core's layout: build/layout/agrella_core.gds (Magic), then doc/layout.png
#   make pex       the core's extraction (build/extracted/agrella_core.spice); prints its area and
#                  wiring capacitance
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# The Python that has KLayout's module (the machine sets PYTHON_EXE).
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout pex
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/agrella_core.tcl </dev/null
	$(PYTHON_EXE) tools/layout_png.py build/layout/agrella_core.gds doc/layout.png

pex: netlist
	signoff extract signoff/agrella_core.toml agrella_core
	@$(PYTHON_EXE) -c "import klayout.db as d; l=d.Layout(); l.read('build/layout/agrella_core.gds'); \
	  b=l.top_cell().dbbox(); print('agrella_core.area_um2 = %.1f  (%.2f x %.2f um)' % (b.area(), b.width(), b.height()))"
	@awk '/^C/ { v = $$4; if (v ~ /f$$/) v *= 1; s += v } END { printf "agrella_core.wiring_fF = %.1f\n", s * 1e15 }' \
	  build/extracted/agrella_core.spice

# ---- Gain logic (rtl/agrella_gainctl.sv) -------------------------------------------------------
#   make logic     the gain logic compiled for ngspice's d_cosim (Icarus, through ivlng):
#                  build/logic/agrella_gainctl.vvp with the default windows, which
#                  benches/startup.sp loads through $ROOT, and build/logic/agrella_gainctl_short.vvp
#                  with an 8-cycle wake-up window, for benches/codes.sp, whose 4.5 us would
#                  otherwise lie inside the 10 us window
#   make flow      the gain logic through the stock OpenROAD flow (sky130hd) to a routed block,
#                  OpenSTA at slow and fast: build/flow (flow/run.sh); prints its three figures
# The sign-off's own logic and flow benches (signoff/agrella.toml) compile and run in their run
# folders; the codes and startup benches need build/logic, so `make check` builds it first.
LOGIC_SRC := tb/agrella_gainctl_cosim.sv rtl/agrella_gainctl.sv

.PHONY: logic flow
logic: build/logic/agrella_gainctl.vvp build/logic/agrella_gainctl_short.vvp

build/logic/agrella_gainctl.vvp: $(LOGIC_SRC) | build/logic
	iverilog -g2012 -Wall -s agrella_gainctl_cosim -o $@ $(LOGIC_SRC)

build/logic/agrella_gainctl_short.vvp: $(LOGIC_SRC) | build/logic
	iverilog -g2012 -Wall -s agrella_gainctl_cosim -Pagrella_gainctl_cosim.N_WAKE=8 \
	  -Pagrella_gainctl_cosim.N_ACQ=10 -o $@ $(LOGIC_SRC)

build/logic:
	mkdir -p $@

flow:
	sh flow/run.sh build/flow


# ---- Datasheet ------------------------------------------------------------------------------
# From the last whole sign-off runs of a clean tree (after make check)
.PHONY: datasheet
datasheet:
	python3 tools/datasheet.py build/signoff/agrella build/signoff/agrella_core

# ---- Verilog-A model and its long records (model/agrella.va) -----------------------------------
#   make model   model/agrella.va compiled by OpenVAF: build/model/agrella.osdi (the model and imd
#                benches of signoff/agrella.toml load it)
#   make imd     the model fitted at tt (the model bench through signoff sim, the extracted core:
#                build/imd/fit), then the long records on that model in build/imd (two tones at 19
#                and 21 MHz, 150 mVppd each out, 4 us record, every code; the 20 MHz single-tone
#                SFDR at 300 mVppd out, 2 us record, every code); writes the table doc/imd.md
#   make dcoc    the model fitted at tt as for imd (build/dcoc/fit), then the DC-offset servo's
#                records on it in build/dcoc (45 mV of output offset settling in normal and fast
#                mode at every code, a normal-mode wake-up from rest); writes doc/dcoc.md
.PHONY: model imd dcoc
model: build/model/agrella.osdi

build/model/agrella.osdi: model/agrella.va | build/model
	openvaf $< -o $@

build/model:
	mkdir -p $@

imd: netlist layout model
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/imd/fit
	python3 tools/imd.py long --card build/imd/fit/spec/model/tt/agrella_fit.spice --out build/imd --doc doc/imd.md

dcoc: netlist layout model
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/dcoc/fit
	python3 tools/dcoc_records.py --card build/dcoc/fit/spec/model/tt/agrella_fit.spice --out build/dcoc --doc doc/dcoc.md

