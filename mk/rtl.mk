# mk/rtl.mk: build, test and lint of the Loquart logic (rtl/).
# Included by the top Makefile, which runs from the project root.
#
#   make rtl          compile build/rtl/loquart_ctrl.vvp for d_cosim (Icarus) with the
#                     preset start below (START_PRESET = 1), and generate its SPICE
#                     subcircuit build/rtl/loquart_logic.sp and instance line
#                     build/rtl/loquart_logic_inst.sp
#   make model-rtl    compile build/rtl/loquart_ctrl_cold.vvp, the logic as shipped
#                     (the cold start), which the model, loop and agree benches read
#   make rtl-test     compile and run tests/cases/ctrl_tb.sv, ctrl_preset_tb.sv
#                     (the preset start: tracking, the multiplexer timing rule, clamps)
#                     track_preset_tb.sv (the agree bench's track preset),
#                     insert_preset_tb.sv (the loop bench's insertion preset) and
#                     freq_tmo_tb.sv (the FREQ state's time-out with clk_hk absent),
#                     noreset_tb.sv (two copies of the logic, their flops without
#                     reset filled differently, must give the same outputs),
#                     strobe_clr_tb.sv (the park's clear when the reference stops
#                     again within a few clk_log edges of lor falling),
#                     calc_x_tb.sv and d_start_tb.sv (the two pipelines against
#                     their equations)
#   make logic-bench  the logic bench (tests/cases/logic_tb.sv around the analog model
#                     tests/cases/analog_model.sv), shipped parameters; prints
#                     lock_cycles = N (the worst lock time over every case that
#                     locks from a cold start, retries included), failures = N
#                     and cases = N
#   make reset-bench  the reset test (tests/cases/reset_tb.sv), shipped parameters;
#                     prints unknown_outputs = N
#   make logic-mutations  the logic bench on each mutant of tests/faults/logic_*.patch
#                     (tests/logic_mutations.sh): caught or survived, one line each
#   make track-rtl    the agree bench's build of the logic (track preset, below)
#   make insert-rtl   the loop bench's build of the logic (insertion preset, below)
#   make lint         verilator --lint-only -Wall and yosys read_slang + proc, both of
#                     the whole top at the shipped parameters (the cold start)
#
# Preset parameters of loquart_ctrl for make rtl's build (START_PRESET = 1),
# passed with iverilog -P; override on the command line, e.g.
# make rtl M2_PRESET=8 F_PRESET=3. RST_STAGES = 0: the TSPC divider that makes
# clk_log shares rst_n, so the loop's first update comes at the first clk_log
# edge, as the loop bench of milestone 1 ran. Nothing here depends on a corner.
# This build is no longer the loop bench's: the loop and agree benches build
# their own presets from the model's state at their corner (make insert-rtl,
# make track-rtl, below). The values are the typical corner's from loop bench
# runs at tt on an earlier fine line (4.25 ps a code; the fine line of six
# loaded nodes reads 4.602 ps a code, the loop bench's lsb_table_ps at tt in
# the .ci/run of commit ae0d2b6) with the landing circuits, kept as those runs
# chose them: the period path settled near m2 6, f 13 to 14, so m2 5 with f 15
# is one fine step short of an overflow below the lock point (the tracking
# crosses the overflow); CPC 5 is band 1's cell in fine codes (4.64, fine
# bench, tt); DF -2 (two codes, 8.5 ps) gave the least placement error of DF
# -1 and -2 (docs/failures/loop_presets_wide_fine.md).

START_PRESET ?= 1
M2_PRESET    ?= 5
F_PRESET     ?= 15
DK           ?= -1
CPC          ?= 5
BAND         ?= 1
HB           ?= 1
EARLY_STAGES ?= 0
RULE_SHIFT   ?= 3
DF           ?= -2
RST_STAGES   ?= 0
# the process whose flip-flop clock-to-output the co-simulation takes
# (scripts/logic_tcq.tcl): tt, ss or ff
LOGIC_PROCESS ?= tt

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys

RTL_SRC   := rtl/seq_pkg.sv rtl/loquart_ctrl.sv rtl/sequencer.sv rtl/seq_band.sv rtl/seq_align.sv \
             rtl/seq_track.sv rtl/set_follower.sv rtl/band_search.sv rtl/period_encode.sv \
             rtl/fine_ctrl.sv rtl/mux_rule.sv rtl/lock_detect.sv rtl/gray_counter.sv \
             rtl/regs.sv rtl/rst_sync.sv rtl/rst_tree.sv rtl/step_cand.sv rtl/calc_x.sv rtl/d_start.sv \
             rtl/lph_ctrl.sv
RTL_BUILD := build/rtl
RTL_VVP   := $(RTL_BUILD)/loquart_ctrl.vvp
RTL_TB    := tests/cases/ctrl_tb.sv
RTL_TBVVP := $(RTL_BUILD)/ctrl_tb.vvp
RTL_TB2    := tests/cases/ctrl_preset_tb.sv
RTL_TB2VVP := $(RTL_BUILD)/ctrl_preset_tb.vvp
RTL_TB3    := tests/cases/track_preset_tb.sv
TB_INC     := tests/cases/bin_of_gray.svh tests/cases/tb_chk.svh
RTL_TB3VVP := $(RTL_BUILD)/track_preset_tb.vvp
RTL_TB4    := tests/cases/insert_preset_tb.sv
RTL_TB4VVP := $(RTL_BUILD)/insert_preset_tb.vvp
RTL_TB5    := tests/cases/freq_tmo_tb.sv tests/cases/logic_harness.sv tests/cases/analog_model.sv
RTL_TB5VVP := $(RTL_BUILD)/freq_tmo_tb.vvp
RTL_TB6    := tests/cases/noreset_tb.sv tests/cases/logic_harness.sv tests/cases/analog_model.sv
RTL_TB6VVP := $(RTL_BUILD)/noreset_tb.vvp
RTL_TB7    := tests/cases/strobe_clr_tb.sv tests/cases/logic_harness.sv tests/cases/analog_model.sv
RTL_TB7VVP := $(RTL_BUILD)/strobe_clr_tb.vvp
# calc_x's and d_start's pipelines against their equations (every 97th of
# calc_x's 2^20 inputs, every 4099th of d_start's first sweep and all of its
# second: about 7 s each; STRIDE=1 takes every input)
RTL_TB8    := tests/cases/calc_x_tb.sv rtl/calc_x.sv
RTL_TB8VVP := $(RTL_BUILD)/calc_x_tb.vvp
RTL_TB9    := tests/cases/d_start_tb.sv rtl/d_start.sv
RTL_TB9VVP := $(RTL_BUILD)/d_start_tb.vvp
LOGIC_TB     := tests/cases/logic_tb.sv tests/cases/logic_harness.sv tests/cases/analog_model.sv
LOGIC_TBVVP  := $(RTL_BUILD)/logic_tb.vvp
LOGIC_TABLES := tests/cases/delays_tt.txt tests/cases/delays_ss.txt tests/cases/delays_ff.txt
RESET_TB     := tests/cases/reset_tb.sv tests/cases/logic_harness.sv tests/cases/analog_model.sv
RESET_TBVVP  := $(RTL_BUILD)/reset_tb.vvp

RTL_PARAMS := START_PRESET=$(START_PRESET) M2_PRESET=$(M2_PRESET) F_PRESET=$(F_PRESET) \
              DK=$(DK) CPC=$(CPC) BAND=$(BAND) HB=$(HB) EARLY_STAGES=$(EARLY_STAGES) \
              RULE_SHIFT=$(RULE_SHIFT) DF=$(DF) RST_STAGES=$(RST_STAGES)
RTL_PFLAGS := $(foreach p,$(RTL_PARAMS),-Ploquart_ctrl.$(p))

# The track preset build (the agree bench's, model/agree.tcl): loquart_ctrl
# with START_PRESET = 2 into TRACK_VVP, from the state given by BAND,
# M1_PRESET, F1_PRESET, M2_PRESET, F_PRESET, CPC, NT_PRESET, ACAL_PRESET, ACAL8_PRESET
# and XOFF_PRESET (all given on
# the command line by the bench); RST_STAGES = 0 as in make rtl. Q_PRESET and
# QCODE_PRESET (decimal): the TDC word and its period code that the loop
# bench's step run starts the synchroniser and the rule's copy of the word
# from (0 and 0, the agree bench's: cleared from reset).
M1_PRESET ?= 0
F1_PRESET ?= 0
NT_PRESET ?= 0
ACAL_PRESET ?= -1
ACAL8_PRESET ?= -1
XOFF_PRESET ?= 0
Q_PRESET ?= 0
QCODE_PRESET ?= 0
TRACK_VVP ?= $(RTL_BUILD)/loquart_ctrl_track.vvp
TRACK_PARAMS := START_PRESET=2 BAND=$(BAND) M1_PRESET=$(M1_PRESET) F1_PRESET=$(F1_PRESET) \
                M2_PRESET=$(M2_PRESET) F_PRESET=$(F_PRESET) CPC=$(CPC) NT_PRESET=$(NT_PRESET) \
                ACAL_PRESET=$(ACAL_PRESET) ACAL8_PRESET=$(ACAL8_PRESET) XOFF_PRESET=$(XOFF_PRESET) \
                Q_PRESET=$(Q_PRESET) QCODE_PRESET=$(QCODE_PRESET) RST_STAGES=0
track-rtl: $(RTL_SRC)
	@mkdir -p $(dir $(TRACK_VVP))
	$(IVERILOG) -g2012 -Wall -s loquart_ctrl $(foreach p,$(TRACK_PARAMS),-Ploquart_ctrl.$(p)) -o $(TRACK_VVP) $(RTL_SRC)

# The insertion preset build (the loop bench's, model/loopstart.tcl):
# loquart_ctrl with START_PRESET = 3 into INSERT_VVP, at the insertion
# alignment d with the state that the model's cold start had just before it:
# BAND, CPC, a's result M2_PRESET and F_PRESET, c's result MC_PRESET and
# FC_PRESET, the period PH_PRESET, d's coarse code M1_PRESET and edge
# DPER_PRESET, the expected result F1_PRESET (the centre of d's window), and
# DBITS, the bits that d searches (all given on the command line by the
# bench); RST_STAGES = 0 as in make rtl.
MC_PRESET ?= 0
FC_PRESET ?= 8
PH_PRESET ?= 0
DPER_PRESET ?= 0
DBITS ?= 4
INSERT_VVP ?= $(RTL_BUILD)/loquart_ctrl_insert.vvp
INSERT_PARAMS := START_PRESET=3 BAND=$(BAND) CPC=$(CPC) M2_PRESET=$(M2_PRESET) F_PRESET=$(F_PRESET) \
                 MC_PRESET=$(MC_PRESET) FC_PRESET=$(FC_PRESET) PH_PRESET=$(PH_PRESET) \
                 M1_PRESET=$(M1_PRESET) F1_PRESET=$(F1_PRESET) DPER_PRESET=$(DPER_PRESET) \
                 DBITS=$(DBITS) RST_STAGES=0
insert-rtl: $(RTL_SRC)
	@mkdir -p $(dir $(INSERT_VVP))
	$(IVERILOG) -g2012 -Wall -s loquart_ctrl $(foreach p,$(INSERT_PARAMS),-Ploquart_ctrl.$(p)) -o $(INSERT_VVP) $(RTL_SRC)

# The logic as shipped (the cold start: no -P, the module's own defaults),
# which the model, loop and agree benches read (model/model_bench.tcl fails
# when it is missing; none of them builds it), from the same sources as make
# rtl's build with the loop bench's preset start; make test builds it
# before signoff run, make model, make agree and make loop before their run.
MODEL_VVP := $(RTL_BUILD)/loquart_ctrl_cold.vvp
$(MODEL_VVP): $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s loquart_ctrl -o $@ $(RTL_SRC)
model-rtl: $(MODEL_VVP)

.PHONY: rtl rtl-test lint logic-bench logic-mutations reset-bench track-rtl insert-rtl model-rtl

# The parameters are part of the recipe: a stamp file rebuilds the vvp when
# one of them changes.
$(RTL_BUILD)/params.stamp: FORCE_RTL_PARAMS
	@mkdir -p $(RTL_BUILD)
	@echo '$(RTL_PARAMS)' | cmp -s - $@ || echo '$(RTL_PARAMS)' > $@

.PHONY: FORCE_RTL_PARAMS
FORCE_RTL_PARAMS:

$(RTL_VVP): $(RTL_SRC) $(RTL_BUILD)/params.stamp
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s loquart_ctrl $(RTL_PFLAGS) -o $@ $(RTL_SRC)

rtl: $(RTL_VVP)

$(RTL_TBVVP): $(RTL_SRC) $(RTL_TB) $(TB_INC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s ctrl_tb -o $@ $(RTL_TB) $(RTL_SRC)

$(RTL_TB2VVP): $(RTL_SRC) $(RTL_TB2) $(TB_INC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s ctrl_preset_tb -o $@ $(RTL_TB2) $(RTL_SRC)

$(RTL_TB3VVP): $(RTL_SRC) $(RTL_TB3) $(TB_INC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s track_preset_tb -o $@ $(RTL_TB3) $(RTL_SRC)

$(RTL_TB4VVP): $(RTL_SRC) $(RTL_TB4) $(TB_INC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s insert_preset_tb -o $@ $(RTL_TB4) $(RTL_SRC)

$(RTL_TB5VVP): $(RTL_SRC) $(RTL_TB5) tests/cases/tb_chk.svh tests/cases/logic_harness_inst.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s freq_tmo_tb -o $@ $(RTL_TB5) $(RTL_SRC)

$(RTL_TB6VVP): $(RTL_SRC) $(RTL_TB6) tests/cases/tb_clocks.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s noreset_tb -o $@ $(RTL_TB6) $(RTL_SRC)

$(RTL_TB7VVP): $(RTL_SRC) $(RTL_TB7) tests/cases/tb_chk.svh tests/cases/logic_harness_inst.svh tests/cases/tb_clocks.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s strobe_clr_tb -o $@ $(RTL_TB7) $(RTL_SRC)

$(RTL_TB8VVP): $(RTL_TB8) tests/cases/tb_chk.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s calc_x_tb -Pcalc_x_tb.STRIDE=97 -o $@ $(RTL_TB8)

$(RTL_TB9VVP): $(RTL_TB9) tests/cases/tb_chk.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s d_start_tb -Pd_start_tb.STRIDE=4099 -o $@ $(RTL_TB9)

# Runs each bench of its prerequisites (build/rtl/NAME.vvp, in their order)
# into build/rtl/NAME.log and prints the log; stops at the first bench that
# returns non-zero or whose last line is not "NAME: N passed, 0 failed".
rtl-test: $(RTL_TBVVP) $(RTL_TB2VVP) $(RTL_TB3VVP) $(RTL_TB4VVP) $(RTL_TB5VVP) $(RTL_TB6VVP) $(RTL_TB7VVP) $(RTL_TB8VVP) $(RTL_TB9VVP) tests/cases/delays_tt.txt
	@for t in $(patsubst $(RTL_BUILD)/%.vvp,%,$(filter %.vvp,$^)); do \
	    echo "$(VVP) -n $(RTL_BUILD)/$$t.vvp > $(RTL_BUILD)/$$t.log"; \
	    $(VVP) -n $(RTL_BUILD)/$$t.vvp > $(RTL_BUILD)/$$t.log; rc=$$?; cat $(RTL_BUILD)/$$t.log; \
	    [ $$rc -eq 0 ] || exit $$rc; \
	    tail -n 1 $(RTL_BUILD)/$$t.log | grep -Eq "^$$t: [0-9]+ passed, 0 failed\$$" || exit 1; \
	done

# The logic bench and the reset test: shipped parameters (no -P). Each prints
# its figures itself; a bench that stops early exits non-zero and prints none.
$(LOGIC_TBVVP): $(RTL_SRC) $(LOGIC_TB) tests/cases/logic_harness_inst.svh tests/cases/tb_regs.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s logic_tb -o $@ $(LOGIC_TB) $(RTL_SRC)

logic-bench: $(LOGIC_TBVVP) $(LOGIC_TABLES)
	$(VVP) -n $(LOGIC_TBVVP)

# The logic bench's delay tables, made again from the circuits: at each
# corner the model bench's block decks alone (`tclsh model/model_bench.tcl
# tables CORNER DIR`, bare ngspice, about 4 CPU-minutes a corner), then
# scripts/logic_tables.tcl into tests/cases/delays_CORNER.txt (generated
# files, committed with their generator). DIR is build/logic_tables/CORNER,
# made afresh; its tree.txt records, before the decks run, the corner, the
# commit (git rev-parse --short HEAD) and whether the tree was clean (git
# status --porcelain empty, the tables themselves left out), which the
# table then names. make logic-tables-tt (ss, ff) makes one; make -j2
# logic-tables two at a time. Never a prerequisite of a bench: the logic
# bench reads the committed tables.
LOGIC_TABLE_DIR := build/logic_tables
# the corners of the locked limits (signoff/loquart.limits.toml, each
# [[corner]]'s name), one a process; none is typed here
LOGIC_TABLE_CORNERS := $(shell awk -F'"' '/^\[\[corner\]\]/{c=1;next} c && /^name *=/{print $$2; c=0}' signoff/loquart.limits.toml)
.PHONY: logic-tables logic-tables-tt logic-tables-ss logic-tables-ff
logic-tables: logic-tables-tt logic-tables-ss logic-tables-ff
logic-tables-tt logic-tables-ss logic-tables-ff: logic-tables-%:
	@set -e; c="$(filter $*_%,$(LOGIC_TABLE_CORNERS))"; \
	[ -n "$$c" ] && [ "$${c#* }" = "$$c" ] || { echo "logic-tables: not one corner of process $* in signoff/loquart.limits.toml: '$$c'"; exit 1; }; \
	d=$(LOGIC_TABLE_DIR)/$$c; \
	rm -rf $$d; mkdir -p $$d; \
	h=$$(git rev-parse --short HEAD); st=$$(git status --porcelain -- . ':(exclude)tests/cases/delays_*.txt'); \
	{ echo "corner $$c"; echo "commit $$h"; \
	  if [ -z "$$st" ]; then echo "tree clean"; else echo "tree modified"; fi; } > $$d/tree.txt; \
	echo "logic-tables: $$c, $$(sed -n 2p $$d/tree.txt), $$(sed -n 3p $$d/tree.txt); decks in $$d"; \
	tclsh model/model_bench.tcl tables $$c $$d > $$d/bench.txt 2>&1 || { cat $$d/bench.txt; exit 1; }; \
	grep '^note: block measurements' $$d/bench.txt; \
	tclsh scripts/logic_tables.tcl $$c $$d tests/cases/delays_$*.txt

# The logic bench's mutation run (tests/logic_mutations.sh): every
# tests/faults/logic_*.patch applied to a scratch copy, the bench run on it,
# each mutant reported caught or survived by its failing cases other than
# the bench's listed ones; exits non-zero on a survivor that is not a listed
# miss. About 27 s a mutant on one thread (7 minutes 6 s, 424 s CPU, for 15
# mutants and the unmutated copy on commit a96d1ab, exit 0; 6 minutes 14 s
# on commit cdbe039; 9 minutes 49 s, 582 s CPU, beside other runs, on
# commit 3d975fe; 11 minutes 39 s, 699 s CPU, for 15 mutants and the
# unmutated copy of 133 cases, beside one other run, on commit c8d05f5).
logic-mutations:
	bash tests/logic_mutations.sh

$(RESET_TBVVP): $(RTL_SRC) $(RESET_TB) tests/cases/logic_harness_inst.svh tests/cases/tb_clocks.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tests/cases -s reset_tb -o $@ $(RESET_TB) $(RTL_SRC)

reset-bench: $(RESET_TBVVP) tests/cases/delays_tt.txt
	$(VVP) -n $(RESET_TBVVP)

lint:
	$(VERILATOR) --lint-only -Wall --top-module loquart_ctrl $(RTL_SRC)
	$(YOSYS) -q -p "read_slang $(RTL_SRC) --top loquart_ctrl; hierarchy -top loquart_ctrl; proc"

# The SPICE subcircuit that runs the compiled logic through d_cosim, with the
# vvp's absolute path, and the instance line that dll.sp includes (generated;
# see scripts/gen_logic_sp.tcl).
RTL_LOGIC_SP   := $(RTL_BUILD)/loquart_logic.sp
RTL_LOGIC_INST := $(RTL_BUILD)/loquart_logic_inst.sp
$(RTL_LOGIC_SP) $(RTL_LOGIC_INST) &: $(RTL_VVP) scripts/gen_logic_sp.tcl scripts/logic_tcq.tcl rtl/bitmap.tcl $(RTL_BUILD)/params.stamp
	tclsh scripts/gen_logic_sp.tcl $(RTL_VVP) $(RTL_LOGIC_SP) $(RTL_LOGIC_INST) $(LOGIC_PROCESS)
rtl: $(RTL_LOGIC_SP) $(RTL_LOGIC_INST)
