# Orctile: every flow step is a target (architecture sections 3 and 10).
#   make         main job: set-up, layouts, netlists, reports, signoff on everything built so far
#   make test    the tests: pytest, the layout check, then the same signoff runs
# Needs PDK_ROOT (the folder holding ihp-sg13g2) and the signoff command on PATH.

PYTHON3 ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup layouts netlists reports test pytest signoff-primitives table pending clean pictures layout-check \
        tables signoff-integrator mc plots clock-plot opamp-nominal crossings crossings-lf crossings-psrr psrr-report \
        trim cp dc-gain integrator-report wiring layout-report \
        simulator-report

all: setup layouts netlists reports layout-check signoff-primitives signoff-integrator table pending

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[dev]'
	touch $@

# GDS of every cell into build/gds (never committed); budget: under 60 s for all
layouts: setup
	$(PY) -m orctile layouts --out build/gds

# SPICE subcircuits of the generated cells (committed; line 1 names the generator)
netlists: setup
	$(PY) -m orctile netlists --out netlists

# generated reports (committed; line 1 names the command)
reports: setup
	$(PY) -m orctile.design.sizing

# pictures of cell layouts for the docs (committed PNG, kit layer colours): docs/pictures/CELL.png
PICTURES ?= cap_array opamp_miller sc_integrator
pictures: layouts
	$(PY) -m orctile.views.picture $(PICTURES) --gds build/gds --out docs/pictures

# the project's own layout check (guard rings, dummy rings, common centroids) on every cell of
# signoff/layout_rules.toml; exits non-zero on any failure (architecture section 7)
layout-check: layouts
	$(PY) -m orctile.checks.layout_check --rules signoff/layout_rules.toml --gds build/gds

signoff-primitives: layouts netlists
	signoff run signoff/primitives.toml

# gm/Id tables of the HV MOS at the integrator's corners for the op-amp's sizing (committed CSV, line 1 names it)
tables: setup
	$(PY) -m orctile.design.gmid

# the integrator (op-amp on its schematic until its layout exists); the stamp names the commit the run saw
signoff-integrator: layouts netlists
	@mkdir -p build/signoff
	@echo "signoff run signoff/integrator.toml at commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status \
	--porcelain)" || echo ' (the tree had uncommitted changes)')" > build/signoff/integrator.stamp
	signoff run signoff/integrator.toml
	$(PY) -m orctile.design.trim check build/signoff/integrator/spec/lf

# docs/integrator_runs.md and docs/pictures/sine_fft.png from the last integrator signoff run (its stamp names it)
integrator-report:
	$(PY) -m orctile.views.lf_report build/signoff/integrator --out docs/integrator_runs.md
	$(PY) -m orctile.views.sine_plot build/signoff/integrator --out docs/pictures/sine_fft.png

# the committed trim table tests/cases/trim_codes.csv (architecture section 6; design review IR7): the lf bench at each
# corner on the extracted top (TRIM_NETLIST=--schematic for the schematic); signoff-integrator compares it with its own
# lf runs
TRIM_RUN := build/signoff/trim
TRIM_NETLIST ?=
TRIM_CMD = $(strip signoff sim signoff/integrator.toml lf --samples 0 $(TRIM_NETLIST))
trim: layouts netlists
	$(TRIM_CMD) --out $(TRIM_RUN)
	$(PY) -m orctile.design.trim table $(TRIM_RUN)/spec/lf --run "$(TRIM_CMD) at commit $$(git rev-parse --short \
	HEAD)$$(test -z "$$(git status --porcelain)" || echo ' (the tree had uncommitted changes)')"

# the op-amp's rows with MC mismatch samples at each of their corners (signoff sim; logs in build/signoff/mc)
MC ?= 300
mc: layouts netlists
	signoff sim signoff/integrator.toml opamp_ac loop --samples $(MC) --out build/signoff/mc

# the op-amp's benches at each corner on the extracted cells, no mismatch (docs/opamp.md's extracted column); the stamp
# names the commit the run saw
opamp-nominal: layouts netlists
	@mkdir -p build/signoff
	@echo "signoff sim signoff/integrator.toml opamp_ac loop --samples 0 at commit $$(git rev-parse --short HEAD)$$(test \
	-z "$$(git status --porcelain)" || echo ' (the tree had uncommitted changes)')" > build/signoff/opamp-nominal.stamp
	signoff sim signoff/integrator.toml opamp_ac loop --samples 0 --out build/signoff/opamp-nominal

# docs/opamp.md and the op-amp's Bode plots (docs/pictures/opamp_*.png) from the last integrator signoff run and the
# extracted nominal run
plots: signoff-integrator opamp-nominal
	$(PY) -m orctile.views.opamp_report --signoff build/signoff/integrator --nominal build/signoff/opamp-nominal \
	  --plots docs/pictures

# the clock bench at tt on the extracted clockgen: its waveforms (docs/pictures/clock_tt.png, for docs/clockgen.md) and
# the excerpt of the same run that tests/test_clock.py cross-checks (tests/cases/clock/clock_tt.txt); the caption
# names the command and the commit
CLOCK_CONFIG ?= signoff/integrator.toml
CLOCK_RUN := build/signoff/clock-plot
CLOCK_CAPTION = make clock-plot: signoff sim $(CLOCK_CONFIG) clock --corner tt, at commit $$(git rev-parse --short \
  HEAD)$$(test -z "$$(git status --porcelain)" || echo ' with uncommitted changes')
clock-plot: layouts netlists
	signoff sim $(CLOCK_CONFIG) clock --corner tt --out $(CLOCK_RUN)
	$(PY) -m orctile.measure.clock $(CLOCK_RUN)/spec/clock/tt --plot docs/pictures/clock_tt.png \
	  --fixture tests/cases/clock/clock_tt.txt --caption "$(CLOCK_CAPTION)"

# the benches once at each crossing of the specification's ranges beyond the integrator's three corners, on the extracted
# cells, outside CI, then docs/crossings.md. CROSSING runs one: $(1) its folder, $(2) its corner and
# conditions; its folder keeps what signoff sim printed (sim.txt) and the command, commit and tree (stamp.txt). Exit 1
# (a row missed, or a run failed) still leaves the runs: the table marks a miss and fails on a failed run. The lf
# bench at the same crossings (crossings-lf) runs before docs/crossings.md is written, so that its stamps see the tree
# as it was committed.
CROSSINGS_CONFIG ?= signoff/crossings.toml
CROSSINGS_BENCHES ?= opamp_ac loop clock
CROSSINGS_RUNS := build/crossings
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING = cmd="signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) $(2) --samples 0 --out $(CROSSINGS_RUNS)/$(1)"; \
  commit=$$(git rev-parse --short HEAD); \
  tree=$$(test -z "$$(git status --porcelain)" && echo clean || echo 'uncommitted changes'); \
  echo "$$cmd"; $$cmd > $(CROSSINGS_RUNS)/$(1).txt 2>&1; rc=$$?; cat $(CROSSINGS_RUNS)/$(1).txt; \
  test $$rc -le 1 && mv $(CROSSINGS_RUNS)/$(1).txt $(CROSSINGS_RUNS)/$(1)/sim.txt && \
  printf 'command: %s\ncommit: %s\ntree: %s\n' "$$cmd" "$$commit" "$$tree" > $(CROSSINGS_RUNS)/$(1)/stamp.txt
# the four crossings' runs of CROSSINGS_BENCHES into CROSSINGS_RUNS (a recipe of its own in each target below)
define CROSSING_STEPS
@mkdir -p $(CROSSINGS_RUNS)
@$(call CROSSING,ss_cold,--corner slow_hot --at temp=-40 --at vdd=3.0)
@$(call CROSSING,ff_hot_low,--corner fast_cold --at temp=125 --at vdd=3.0)
@$(call CROSSING,ss_bcs,--corner ss_bcs)
@$(call CROSSING,ff_wcs,--corner ff_wcs)
endef
crossings: layouts netlists
	$(CROSSING_STEPS)
	$(MAKE) --no-print-directory crossings-lf
	$(MAKE) --no-print-directory crossings-psrr
	$(PY) -m orctile.views.crossings $(addprefix $(CROSSINGS_RUNS)/,$(CROSSINGS)) --config $(CROSSINGS_CONFIG) \
	  --out docs/crossings.md

# RUN_SOURCE: the command $(1) and the commit it ran at, for a fixture's first line
RUN_SOURCE = \`$(1)\` at commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || \
  echo ' (the tree had uncommitted changes)')

# the summing node's C_P at each corner on the extracted cells (benches/cp.sp; architecture 5.1, design review IR8) and
# the total at the summing node on the extracted top (orctile.measure.cp_top), outside CI: the fixtures
# tests/cases/cp/cp.csv and cp_top.csv that orctile.design.sizing sizes C_C from (then make reports)
CP_CMD := signoff sim signoff/cp.toml cp --samples 0
CP_FIGURES := cp_ff cs_ff cf_ff ci_ff total_ff cp_10k_ff cp_100k_ff cp_316k_ff cp_10meg_ff cp_spread_pct inp_10k_pct \
  inp_1meg_pct
CP_TOP_CMD := signoff sim signoff/cp.toml cp_top --samples 0
CP_TOP_FIGURES := top_total_ff top_total_316k_ff top_total_10meg_ff top_spread_pct
# (both runs' sources are read before either fixture is written, so that the second names the tree as committed)
cp: layouts netlists
	$(CP_CMD) --out build/signoff/cp
	$(CP_TOP_CMD) --out build/signoff/cp_top
	cp_src="$(call RUN_SOURCE,$(CP_CMD))"; top_src="$(call RUN_SOURCE,$(CP_TOP_CMD))"; \
	$(PY) -m orctile.measure.excerpt build/signoff/cp cp $(CP_FIGURES) --out tests/cases/cp/cp.csv \
	  --source "$$cp_src" && \
	$(PY) -m orctile.measure.excerpt build/signoff/cp_top cp_top $(CP_TOP_FIGURES) --out tests/cases/cp/cp_top.csv \
	  --source "$$top_src"

# the top's wiring on SUM, INP and VOUT for the loop bench (benches/wiring.spice, generated) from a named `signoff
# extract` run of the top and the bench's cells, outside CI; orctile.measure.wiring also prints SUM's and INP's coupling
# to each clock net
WIRING_CMD := signoff extract signoff/integrator.toml sc_integrator opamp_miller cap_array tgate tgate_sum
wiring: layouts netlists
	$(WIRING_CMD)
	$(PY) -m orctile.measure.wiring build/extracted --out benches/wiring.spice \
	  --source "$(call RUN_SOURCE,$(WIRING_CMD))"

# docs/layout.md: the integrator layout's size, route report and couplings from make wiring's extract run
layout-report: wiring
	$(PY) -m orctile.views.layout_report --extracted build/extracted \
	  --source "$(call RUN_SOURCE,$(WIRING_CMD))"

# the op-amp's DC gain K at each corner on its extracted layout, no mismatch, outside CI: the fixture
# tests/cases/opamp/values_dc_gain.csv of sizing's finite-K prediction (then make reports). The run's spec/values.csv
# holds no row of it (the rows on dc_gain_db carry samples, which --samples 0 leaves out): the figure is each corner's log
DC_GAIN_CMD := signoff sim signoff/integrator.toml opamp_ac --samples 0
dc-gain: layouts netlists
	$(DC_GAIN_CMD) --out build/signoff/dc-gain
	$(PY) -m orctile.measure.excerpt build/signoff/dc-gain opamp_ac dc_gain_db --out tests/cases/opamp/values_dc_gain.csv \
	  --source "$(call RUN_SOURCE,$(DC_GAIN_CMD))"

# the lf bench once at each crossing (as for crossings), on the extracted top: docs/crossings_lf.md, and the codes the
# routine picked at the crossings' own corners, tests/cases/trim_codes_crossings.csv, which the benches that apply the
# table's code read at a crossing (psrr). The same CROSSING steps with the lf bench alone and folders of their own.
crossings-lf: CROSSINGS_BENCHES = lf
crossings-lf: CROSSINGS_RUNS = build/crossings-lf
crossings-lf: layouts netlists
	$(CROSSING_STEPS)
	$(PY) -m orctile.views.lf_report --crossings $(addprefix $(CROSSINGS_RUNS)/,$(CROSSINGS)) --out docs/crossings_lf.md
	$(PY) -m orctile.design.trim table $(CROSSINGS_RUNS) --crossings --run "$$(sed -n 's/^command: //p' \
	  $(CROSSINGS_RUNS)/ss_bcs/stamp.txt) and the same for ff_wcs at commit $$(sed -n 's/^commit: //p' \
	  $(CROSSINGS_RUNS)/ss_bcs/stamp.txt)"

# the psrr bench once at each crossing (as for crossings), on the extracted top, then docs/psrr_runs.md with the last
# integrator signoff run's corners (its stamp names it)
crossings-psrr: CROSSINGS_BENCHES = psrr
crossings-psrr: CROSSINGS_RUNS = build/crossings-psrr
crossings-psrr: layouts netlists
	$(CROSSING_STEPS)
	$(MAKE) --no-print-directory psrr-report

# docs/psrr_runs.md from the last integrator signoff run and the psrr crossings' runs, where make crossings-psrr left them
psrr-report:
	$(PY) -m orctile.views.psrr_report build/signoff/integrator \
	  $(if $(wildcard build/crossings-psrr/*/stamp.txt),--crossings $(addprefix build/crossings-psrr/,$(CROSSINGS))) \
	  --out docs/psrr_runs.md

# docs/simulator.md from the committed settings study (tests/cases/simulator/study.csv, levels.csv), outside CI. The
# study itself runs outside make, on a `signoff sim` run of the extracted top (hours of CPU): python
# benches/study/settings.py RUN --out DIR ... (each bench's reference and candidates) and python benches/study/levels.py
# RUN --out DIR; then python -m orctile.views.simulator DIR/results.csv ... --fixture tests/cases/simulator/study.csv
SIM_CASES := tests/cases/simulator
simulator-report: setup
	$(PY) -m orctile.views.simulator $(SIM_CASES)/study.csv --levels $(SIM_CASES)/levels.csv --out docs/simulator.md \
	  --extra $(SIM_CASES)/study_psrr.csv \
	  --run "$$(sed -n '1s/^# generated by `[^`]*` from //p' $(SIM_CASES)/study.csv)" \
	  --levels-run "$$(sed -n '1s/^# generated by `[^`]*` from //p' $(SIM_CASES)/levels.csv)"

table:
	@echo "== specification table of the primitives (signoff run signoff/primitives.toml)"
	@cat build/signoff/primitives/spec/table.md

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

pytest: setup layouts
	$(PY) -m pytest -q

test: pytest layout-check signoff-primitives signoff-integrator

clean:
	rm -rf build
