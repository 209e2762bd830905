# ------------------------------------------------------------------------------
# config.mk  flow configuration of the gain logic
# ------------------------------------------------------------------------------

export DESIGN_NAME     = agrella_gainctl
export DESIGN_NICKNAME = agrella_gainctl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(AGRELLA_ROOT)/rtl/agrella_gainctl.sv
export SDC_FILE      = $(AGRELLA_ROOT)/flow/constraint.sdc
# SystemVerilog (always_ff, always_comb, int loop variable): Yosys's built-in slang front end.
export SYNTH_HDL_FRONTEND = slang

# Timing repaired and reported at both ends of the amplifier's range (1.62-1.98 V, -40-85 C):
# slow = ss, -40 C, 1.60 V (the kit's slow view nearest 1.62 V; at 1.60 V the cold view is the
# slower one: OpenSTA on a routed run gave 0.33 ns of setup slack with it, 0.72 ns with
# ss_100C_1v60); fast = ff, -40 C, 1.95 V (shortest delays: hold). flow/run.sh reads these two
# names from here for its own OpenSTA runs. Synthesis maps with the platform's typical view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair past zero: hold is repaired to +100 ps and setup to +50 ps, so the per-corner timing in
# flow/sta.tcl (one corner loaded at a time) keeps a margin over the flow's two-corner session.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# About 40 flip-flops (the gain pins, two 12-bit window counters, the window states and servo
# pins) and their logic: a fixed 90 x 90 um die, core inset 10 um (room for the 23 pins on
# met2/met3 and the core ring), well under half full.
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.45
