# ------------------------------------------------------------------------------
# Makefile: Epiq simulations, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG  := signoff/epiq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  := .venv/bin/python
VENV    := .venv/installed
CORNER  ?= tt
TEMP    ?=
CORNERS := tt ss_cold ss_hot ff_hot
space   := $(subst ,, )
comma   := ,

.PHONY: all tools sim rneg bench mc preset dead-pierce crossings results test pytest signoff pending layout model datasheet clean ctrl logic

all: test

# ---- environment -------------------------------------------------------------
$(VENV): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VENV)

tools:
	@for tool in ngspice signoff patch magic yosys iverilog vvp; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# ---- simulations -------------------------------------------------------------
# CORNER is a locked corner or a process; a process takes the locked corner
# nearest TEMP, and TEMP moves that corner's temperature
sim: $(VENV) tools
	@corner=$(CORNER); case $$corner in \
	  ss) if [ "$${TEMP:-0}" -lt 35 ]; then corner=ss_cold; else corner=ss_hot; fi ;; \
	  ff) corner=ff_hot ;; \
	esac; \
	set -x; signoff sim $(CONFIG) osc --corner $$corner $(if $(TEMP),--at temp=$(TEMP))

# |Rneg| at each corner, marked by the views its netlist held: drawn blocks
# extracted, the others schematic
rneg: $(VENV) tools layout
	@mkdir -p build/rneg; for corner in $(CORNERS); do \
	  out=build/rneg/$$corner; \
	  signoff sim $(CONFIG) rneg --corner $$corner --out $$out > $$out.log 2>&1 || { cat $$out.log; exit 1; }; \
	  value=$$(grep -o "rneg_kohm=[-0-9.e+]*" $$out.log | cut -d= -f2); \
	  [ -n "$$value" ] || { cat $$out.log; echo "rneg: no figure at $$corner"; exit 1; }; \
	  drawn=$$(cd $$out/netlists && ls epiq_*.spice | grep -v schematic | sed 's/.spice//' | paste -sd' '); \
	  plain=$$(cd $$out/netlists && ls epiq_*.schematic.spice | sed 's/.schematic.spice//' | paste -sd' '); \
	  echo "rneg $$corner = $$value kohm (extracted: $${drawn:-none}; schematic: $${plain:-none})"; \
	done

# any bench at the four corners, e.g. make bench NAME=wake
bench: $(VENV) tools
	@mkdir -p build; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $(NAME) --corner $$corner --out build/signoff/$(NAME)_$$corner || exit 1; \
	done

# 30 fixed-seed mismatch samples at tt of every bench that matching moves
MC_BENCHES := iref refstart refloop refdip rneg osc
mc: $(VENV) tools layout
	@mkdir -p build; signoff sim $(CONFIG) $(MC_BENCHES) --corner tt --samples 30 -j $$(nproc) --out build/mc > build/mc.log 2>&1; \
	  status=$$?; grep -E "mismatch:|^row " build/mc.log; \
	  [ $$status -eq 0 ] || { echo "mc: signoff sim exited with $$status; see build/mc.log"; exit 1; }

preset: $(VENV) tools
	$(PYTHON) -m epiq.preset table

# osc bench on a copy whose Pierce stage has no gain: it must print no clock
# figure; the patch changes the schematic, so the schematic is simulated
dead-pierce: $(VENV) tools
	rm -rf build/dead-pierce && mkdir -p build/dead-pierce
	rsync -a --exclude build --exclude .venv --exclude .git ./ build/dead-pierce/
	ln -s ../../.venv build/dead-pierce/.venv
	cd build/dead-pierce && patch -p1 < tests/faults/dead_pierce.patch
	-cd build/dead-pierce && signoff sim signoff/epiq.toml osc --corner tt --schematic
	@log=build/dead-pierce/build/signoff/epiq.sim.osc/spec/osc/tt/command.log; cat $$log; \
	  grep -q "^growth_per_s" $$log || { echo "dead-pierce: the osc bench gave no growth figure"; exit 1; }; \
	  ! grep -q "^f_clk_khz" $$log || { echo "dead-pierce: a clock figure for a stage with no gain"; exit 1; }

# ---- layout ------------------------------------------------------------------
# one Magic script a drawn block, each writing build/layout/CELL.gds
LAYOUTS := $(basename $(notdir $(wildcard layout/epiq_*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: tools
	@mkdir -p build/layout docs/plots
	@for cell in $(LAYOUTS); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
	    || { cat build/layout/$$cell.log; echo "layout: magic failed on $$cell"; exit 1; }; \
	  test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; echo "layout: no GDS for $$cell"; exit 1; }; \
	  $${PYTHON_EXE:-python3} layout/png.py build/layout/$$cell.gds docs/plots/$$cell.png || exit 1; \
	  echo "layout: build/layout/$$cell.gds, docs/plots/$$cell.png"; \
	done

# ---- results table: the last sign-off run (extracted core) beside the schematic
ROW_BENCHES := iref refstart refloop rneg osc model
results: $(VENV) tools
	@test -f build/signoff/epiq/spec/values.csv || { echo "results: run make signoff first"; exit 1; }
	@signoff sim $(CONFIG) $(ROW_BENCHES) --schematic -j $$(nproc) --out build/schematic > build/schematic.log 2>&1 \
	  || { tail -20 build/schematic.log; exit 1; }
	$(PYTHON) -m epiq.results build/signoff/epiq/spec/values.csv build/schematic/spec/values.csv

# ---- crossings (outside CI) --------------------------------------------------
CROSSINGS := ss_cold_hv ff_hot_lv ff_cold sf_cold sf_hot fs_cold fs_hot ss_cold_rc_low ff_hot_rc_high
crossings: $(VENV) tools
	@mkdir -p build/crossings; for corner in $(CROSSINGS); do \
	  signoff sim runs/crossings.toml $(NAME) --corner $$corner -j 1 --out build/crossings/$(NAME)_$$corner \
	    > build/crossings/$(NAME)_$$corner.log 2>&1; \
	  echo "---- $(NAME) at $$corner"; grep -E "^(row|  )|=" build/crossings/$(NAME)_$$corner.log | head -40; \
	done

# ---- model and datasheet -----------------------------------------------------
# the model bench at each corner: block simulations, then the model's figures
MODEL_FIGURES := t_start_s|rneg_model_kohm|rneg_transistor_kohm|rneg_err_pct|a_steady_mv|growth_per_s|pulling_ppm|f_model_khz|jitter_ns
model: $(VENV) tools layout
	@mkdir -p build/model; for corner in $(CORNERS); do \
	  out=build/model/$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out $$out > $$out.log 2>&1 || { tail -20 $$out.log; exit 1; }; \
	  log=$$out/spec/model/$$corner/command.log; \
	  grep -q "^t_start_s = " $$log || { cat $$log; echo "model: no figures at $$corner"; exit 1; }; \
	  echo "---- model at $$corner (transistor figures say so)"; grep -E "^($(MODEL_FIGURES)) = " $$log; \
	done

# docs/datasheet.md and docs/plots/ from the last sign-off run, with the growth
# and curves benches that only the datasheet reads
SIGNOFF_VALUES := build/signoff/epiq/spec/values.csv
$(SIGNOFF_VALUES):
	$(MAKE) layout
	signoff run $(CONFIG)

datasheet: $(VENV) tools layout $(SIGNOFF_VALUES)
	@mkdir -p build/datasheet
	signoff sim $(CONFIG) growth --corner tt -j 1 --out build/datasheet/growth > build/datasheet/growth.log 2>&1 \
	  || { tail -20 build/datasheet/growth.log; exit 1; }
	signoff sim $(CONFIG) curves --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/datasheet/curves \
	  > build/datasheet/curves.log 2>&1 || { tail -20 build/datasheet/curves.log; exit 1; }
	$(PYTHON) -m epiq.datasheet build/signoff/epiq build/datasheet

# ---- tests and sign-off ------------------------------------------------------
test: pytest layout signoff pending

pytest: $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: $(VENV) tools layout ctrl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending

clean:
	rm -rf build spec

# ---- controller (epiq_ctrl) ----------------------------------------------------
# gate-level netlist: yosys to the kit's cells, then the SPICE subcircuit of them
CTRL_RTL := rtl/epiq_ctrl_icg.sv rtl/epiq_ctrl.sv

build/ctrl/epiq_ctrl.v: $(CTRL_RTL) rtl/synth.tcl
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

ctrl: $(VENV) build/ctrl/epiq_ctrl.v
	$(PYTHON) -m epiq.gates build/ctrl/epiq_ctrl.v build/ctrl/epiq_ctrl.spice

# logic bench: Icarus on the RTL (the clock gate's behavioural model) and the
# envelope plant. It prints its figures, and the rows logic_bench and
# logic_reset judge failures and unknown_outputs; it fails itself when vvp
# breaks or a figure is missing.
logic:
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "logic: iverilog or vvp missing"; exit 1; }
	@mkdir -p build/logic
	@iverilog -g2012 -DEPIQ_BEHAVIOURAL -o build/logic/epiq_ctrl_tb.vvp $(CTRL_RTL) tb/epiq_plant.sv tb/epiq_ctrl_tb.sv
	@vvp -n build/logic/epiq_ctrl_tb.vvp > build/logic/epiq_ctrl_tb.log; status=$$?; \
	  grep -E "^(FAIL|[a-z_]+ = )" build/logic/epiq_ctrl_tb.log; \
	  [ $$status -eq 0 ] || { tail -5 build/logic/epiq_ctrl_tb.log; echo "logic: vvp exited with $$status"; exit 1; }; \
	  grep -q "^failures = [0-9]*$$" build/logic/epiq_ctrl_tb.log && grep -q "^unknown_outputs = [0-9]*$$" build/logic/epiq_ctrl_tb.log \
	    || { echo "logic: the bench printed no failures or unknown_outputs figure"; exit 1; }
