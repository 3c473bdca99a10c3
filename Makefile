# Loquart: build, benches, tests and tables.
#
#   make loop     the main job: the transistor loop at typical (from the
#                 model's locked state at the corner), its figures and the
#                 lock-transient plot docs/plots/lock_tt.png (make lock-plots:
#                 every corner's, from a whole sign-off run)
#   make test     the tests: Tcl measurement tests, the logic's lint and own benches, then
#                 signoff run, whole, on every configuration in signoff/, and
#                 the pending list
#   make model    the model bench at typical in bare ngspice (block delays at
#                 the corner, the XSPICE model and the same logic); make
#                 model-plot draws its cold starts in docs/plots/model_lock_tt.png
#   make agree    the agree bench at typical in bare ngspice (model against
#                 transistors after a 2% period step)
#   make bare BENCH=line CORNER=tt_0p70V_25C   a deck in bare ngspice with the header
#   make tables   README's short and the datasheet's long results table from a
#                 sign-off run's spec/table.md and report.json (RUN_DIR, default
#                 build/signoff/loquart), with docs/row_notes
#   make -j2 logic-tables   the logic bench's delay tables tests/cases/delays_*.txt
#                 from the model bench's block decks at tt, ss and ff (mk/rtl.mk)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
ROOT := $(CURDIR)
export ROOT
CORNER ?= tt_0p70V_25C
BENCH ?= line
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup plot-setup loop loop-at test tcltest model model-rtl model-plot lock-plots agree bare fine line-mux3 park tables clean flow

all: rtl

# What the tests need that make does not build: signoff, installed on every
# machine of this kind.
setup:
	@command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed on this machine"; exit 1; }

# Only the targets that draw a plot need gnuplot: installed without the
# packages it recommends (they pull in imagemagick and ghostscript).
plot-setup:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }

include mk/rtl.mk

# The main job: one bench at one corner through signoff's own header.
# The loop bench is a command bench (model/model_bench.tcl loop): its
# transistor run lies in the corner's run folder under loop/tran.
LOOP_TRAN = build/signoff/loquart.sim.loop/spec/loop/$(CORNER)/loop/tran
loop: setup plot-setup model-rtl
	mkdir -p build docs/plots
	signoff sim signoff/loquart.toml loop --corner $(CORNER) | tee build/loop_$(CORNER).txt
	tclsh scripts/plot_lock.tcl $(LOOP_TRAN)/loop_wave.txt \
	    $$(awk '/^\.param vdd=/{sub(/.*=/,"");print;exit}' $(LOOP_TRAN)/run.sp) \
	    docs/plots/lock_$(firstword $(subst _, ,$(CORNER))).png "loop bench, $(CORNER), make loop"

# The loop bench at one of the range's corners outside sign-off: the input
# at FIN (Hz) and DUTY (its high time over the period) in place of the
# rows' 4.0 GHz and 50% (model/loopstart.tcl, LOOP_FIN and LOOP_DUTY), for
# example make loop-at CORNER=ss_0p665V_105C FIN=5.0e9 DUTY=0.4; prints the
# bench's figures into build/loop_at_CORNER_FIN_DUTY.txt, its runs in
# build/signoff/loop_at_CORNER_FIN_DUTY (so that it runs beside make loop).
# Not part of make test.
FIN ?= 5.0e9
DUTY ?= 0.4
loop-at: setup model-rtl
	mkdir -p build
	LOOP_FIN=$(FIN) LOOP_DUTY=$(DUTY) signoff sim signoff/loquart.toml loop --corner $(CORNER) --out build/signoff/loop_at_$(CORNER)_$(FIN)_$(DUTY) | tee build/loop_at_$(CORNER)_$(FIN)_$(DUTY).txt

# The lock transient of every corner (fine code f1, coarse code m1 and the
# placement error against input cycle) from the loop bench's insertion runs
# of a whole sign-off run (`signoff run signoff/loquart.toml`, whose folder
# is RUN_DIR), as docs/plots/lock_tt.png, lock_ss.png and lock_ff.png, each
# labelled with RUN_LABEL (the run's commit). Fails where a corner's run is
# missing.
RUN_DIR ?= build/signoff/loquart
RUN_LABEL ?= sign-off run of commit $(shell git rev-parse --short HEAD)
# the corners of the locked limits (each [[corner]]'s name in
# signoff/loquart.limits.toml)
LOCK_CORNERS := $(shell awk -F'"' '/^\[\[corner\]\]/{c=1;next} c && /^name *=/{print $$2; c=0}' signoff/loquart.limits.toml)
lock-plots: setup plot-setup
	@set -e; for c in $(LOCK_CORNERS); do \
	    d=$(RUN_DIR)/spec/loop/$$c/loop/tran; \
	    [ -f $$d/loop_wave.txt ] || { echo "lock-plots: no loop run at $$c in $(RUN_DIR)"; exit 1; }; \
	    tclsh scripts/plot_lock.tcl $$d/loop_wave.txt \
	        $$(awk '/^\.param vdd=/{sub(/.*=/,"");print;exit}' $$d/run.sp) \
	        docs/plots/lock_$${c%%_*}.png "loop bench, $$c, $(RUN_LABEL)"; \
	done

tcltest:
	tclsh tests/all.tcl

# The tests, in the order the README gives: they stop at the first failure.
# Every logic image that a bench of signoff run reads is built here, before
# it (the cold start that the model, loop and agree benches read, the logic
# and reset benches' own): no bench builds a file that another one reads.
test: setup tcltest lint rtl-test rtl $(MODEL_VVP) $(LOGIC_TBVVP) $(RESET_TBVVP)
	@set -e; for c in $(CONFIGS); do signoff run $$c; done
	@echo "signoff/pending:"; cat signoff/pending

# The model bench in bare ngspice (as signoff's bench model runs it, with
# scripts/header.tcl's header): the blocks measured at the corner, the delay
# table, the behavioural model and its runs with the logic (model/model_bench.tcl),
# in build/model/CORNER; about 4 minutes at typical.
model: model-rtl
	tclsh model/model_bench.tcl $(CORNER) build/model/$(CORNER) | tee build/model_$(CORNER).txt

# The agree bench in bare ngspice (as signoff's bench agree runs it): the
# model bench's block measurements and model at the corner, then the model
# and the whole transistor deck after a +2% period step from the model's
# locked state (model/agree.tcl), in build/agree/CORNER; about 25 minutes.
agree: model-rtl
	tclsh model/model_bench.tcl agree $(CORNER) build/agree/$(CORNER) | tee build/agree_$(CORNER).txt

# The model's cold starts at 3.0, 4.0 and 5.0 GHz as a small PNG, from the
# run of make model at the corner.
model-plot: setup plot-setup model
	tclsh scripts/plot_model.tcl build/model/$(CORNER) docs/plots/model_lock_tt.png "model bench, $(CORNER), make model-plot"

# A bench deck in bare ngspice: header + deck, in build/bare/BENCH/CORNER.
bare: rtl
	tclsh scripts/header.tcl $(CORNER) build/bare/$(BENCH)/$(CORNER)
	cd build/bare/$(BENCH)/$(CORNER) && cat header.sp $(ROOT)/benches/$(BENCH).sp > run.sp && ngspice -b run.sp > run.log 2>&1; \
	    tail -n 30 run.log

# The fine bench (rows fine_covers_cell, fine_covers_cell_wire2x; in the
# sign-off configuration) in bare ngspice: one corner, temperature and wire
# scale a call, e.g. make fine CORNER=ss_0p665V_105C TEMP=105 WIRE=2
TEMP ?=
WIRE ?= 1
FINE_DIR = build/bare/fine/$(CORNER)_t$(or $(TEMP),corner)_w$(WIRE)
fine:
	tclsh scripts/header.tcl $(CORNER) $(FINE_DIR) $(if $(TEMP),temp=$(TEMP)) wire_scale=$(WIRE)
	cd $(FINE_DIR) && cat header.sp $(ROOT)/benches/fine.sp > run.sp && ngspice -b run.sp > run.log 2>&1; \
	    grep -q '^fine bench end' run.log || { echo "fine bench did not reach its end: see $(FINE_DIR)/run.log"; exit 1; }
	cd $(FINE_DIR) && tclsh $(ROOT)/scripts/fine_post.tcl

# The line bench with a third tap multiplexer (decision D4, docs/design.md):
# a scratch copy of benches/line.sp, in bare ngspice, with one more
# multiplexer's data path hung on every tap (mux16_path as mux 2's, the
# bench's multiplexers having no landing cell, on its own supply vdd_m3,
# selecting the same tap t9) and a fine line behind it at code 7,
# whose output carries 22 fins of gate (nmos 12 + pmos 10) as the two
# fine lines' outputs do in the dll; its post script is the line bench's,
# and the deck prints the third path's supply current: its mean over the
# run (i_m3_avg), the static current with t9 standing high and low
# (i_m3_hi at the end of window 0, i_m3_lo at the end of window 1) and the
# mean level of t9 (v9_avg). One corner, temperature and wire scale a call:
#   make line-mux3 CORNER=ss_0p665V_105C TEMP=105
L3_DIR = build/bare/line_mux3/$(CORNER)_t$(or $(TEMP),corner)_w$(WIRE)
line-mux3:
	tclsh scripts/header.tcl $(CORNER) $(L3_DIR) $(if $(TEMP),temp=$(TEMP)) wire_scale=$(WIRE)
	sed -e '/ mo2 ck2 vdd vss mux16_path$$/a Xmux3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16\n+ vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss mo3 ck3 vdd_m3 vss mux16_path\nVdd_m3 vdd_m3 0 {vdd}\nXfl3 mo3 fo3 vdd_m3 vdd_m3 vdd_m3 vss vdd_m3 vdd_m3 vdd_m3 vss fo3_n1 fo3_n2 vdd_m3 vss fine_line\nNfo3_n vss fo3 vss vss nmos_lvt l=20n nfin=12\nNfo3_p vdd_m3 fo3 vdd_m3 vdd_m3 pmos_lvt l=20n nfin=10\n.csparam s1v={s1}\n.csparam s2v={s2}' \
	    -e '/^echo line bench end/i let t_hi = s1v - 20e-12\nlet t_lo = s2v - 20e-12\nmeas tran i_m3_avg avg i(vdd_m3) from=0 to=$$&tstop_s\nmeas tran v9_avg avg v(t9) from=0 to=$$&tstop_s\nmeas tran i_m3_hi find i(vdd_m3) at=$$&t_hi\nmeas tran i_m3_lo find i(vdd_m3) at=$$&t_lo' \
	    benches/line.sp > $(L3_DIR)/line_mux3.sp
	@grep -c '^+ .* mo3 ck3 vdd_m3 vss mux16_path$$' $(L3_DIR)/line_mux3.sp >/dev/null || { echo "line-mux3: no third multiplexer made after mux 2's instance"; exit 1; }
	cd $(L3_DIR) && cat header.sp line_mux3.sp > run.sp && ngspice -b run.sp > run.log 2>&1; \
	    grep -q '^line bench end' run.log || { echo "line-mux3 did not reach its end: see $(L3_DIR)/run.log"; exit 1; }
	cd $(L3_DIR) && grep -E '^(i_m3_avg|v9_avg|i_m3_hi|i_m3_lo) ' run.log && tclsh $(ROOT)/scripts/line_post.tcl

# The park gate's cell bench (not yet in the dll): one corner a call.
park:
	tclsh scripts/header.tcl $(CORNER) build/bare/park_gate/$(CORNER) cells=park_gate,out_drv
	cd build/bare/park_gate/$(CORNER) && cat header.sp $(ROOT)/benches/park_gate.sp > run.sp && ngspice -b run.sp > run.log 2>&1; \
	    grep -q '^park_end_ns = 12' run.log || { echo "park bench did not reach its end: see build/bare/park_gate/$(CORNER)/run.log"; exit 1; }
	cd build/bare/park_gate/$(CORNER) && tclsh $(ROOT)/scripts/park_post.tcl $$(awk '/^\.param vdd=/{sub(/.*=/,"");print;exit}' header.sp)

tables:
	tclsh scripts/tables.tcl $(RUN_DIR)

clean:
	rm -rf build

# The flow bench (signoff/loquart.toml, bench flow): the logic through the
# kit's stock OpenROAD flow ($FLOW_HOME, asap7; flow/config.mk) up to its
# final report (6_final.odb and its extraction 6_final.spef; the GDS merge,
# which sign-off does not read, is not run), in FLOW_DIR, emptied first (no
# result of an earlier run is used), the flow's own output in
# FLOW_DIR/flow.log; then its figures (flow/figures.tcl: every stage's log
# and time, route violations; the flow's final netlist 6_final.v over the
# kit's Verilog cell models in Icarus, with no delays, driven by
# tests/cases/power_tb.sv with the logic bench's case lock_tt_4p0 (4.0 GHz),
# a VCD of 48 clk_log cycles of calibration and one of 96 of tracking, the
# same bench on the RTL giving the same outputs; setup and hold slack at
# the slow and fast corners, each in its own OpenROAD session with the
# flow's SPEF and a 5% derate; and at the typical corner, clk_log at 500
# MHz, the logic's power vectorless (power_logic_mw) and from each VCD's
# activity (power_logic_cal_mw, power_logic_track_mw, each VCD annotating
# 99% of the pins or more) and the clock-tree input load). FLOW_DIR is
# $SIGNOFF_DIR/flow under signoff (the bench's own run folder) and
# build/flow from the shell. The flow's make lvs fails as installed and is
# not used. FLOW_CORES: the cores the flow's tools take, 2 (flow/config.mk,
# Cores); the power simulation and the sessions run on one.
FLOW_CORES ?= 2
FLOW_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/flow,build/flow)
FLOW_BASE = logs/asap7/loquart/base
flow:
	@command -v openroad >/dev/null 2>&1 && command -v yosys >/dev/null 2>&1 && command -v iverilog >/dev/null 2>&1 && command -v vvp >/dev/null 2>&1 && test -f "$(FLOW_HOME)/Makefile" || { echo "flow: openroad, yosys, iverilog, vvp or FLOW_HOME's Makefile missing"; exit 1; }
	rm -rf $(FLOW_DIR) && mkdir -p $(FLOW_DIR)
	$(MAKE) -C $(FLOW_DIR) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk LOQUART_ROOT=$(CURDIR) NUM_CORES=$(FLOW_CORES) $(FLOW_BASE)/6_report.log > $(FLOW_DIR)/flow.log 2>&1 || { tail -n 40 $(FLOW_DIR)/flow.log; echo "flow: the stock flow failed (log $(FLOW_DIR)/flow.log)"; exit 1; }
	tclsh flow/figures.tcl $(FLOW_DIR)
