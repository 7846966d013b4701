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

.PHONY: all tools sim rneg bench mc preset dead-pierce test pytest signoff pending layout model datasheet clean

all: test

# ---- environment -------------------------------------------------------------
$(VENV): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VENV)

tools:
	@for tool in ngspice signoff patch; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# ---- simulations -------------------------------------------------------------
# CORNER is a locked corner or a process; a process takes the locked corner
# nearest TEMP, and TEMP moves that corner's temperature
sim: $(VENV) tools
	@corner=$(CORNER); case $$corner in \
	  ss) if [ "$${TEMP:-0}" -lt 35 ]; then corner=ss_cold; else corner=ss_hot; fi ;; \
	  ff) corner=ff_hot ;; \
	esac; \
	set -x; signoff sim $(CONFIG) osc --corner $$corner $(if $(TEMP),--at temp=$(TEMP))

rneg: $(VENV) tools
	@mkdir -p build; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) rneg --corner $$corner > build/rneg.$$corner.log 2>&1 || { cat build/rneg.$$corner.log; exit 1; }; \
	  grep -E "^row rneg" build/rneg.$$corner.log || { cat build/rneg.$$corner.log; exit 1; }; \
	done

# any bench at the four corners, e.g. make bench NAME=wake
bench: $(VENV) tools
	@mkdir -p build; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $(NAME) --corner $$corner --out build/signoff/$(NAME)_$$corner || exit 1; \
	done

mc: $(VENV) tools
	signoff sim $(CONFIG) iref --corner tt --samples 30

preset: $(VENV) tools
	$(PYTHON) -m epiq.preset table

# osc bench on a copy whose Pierce stage has no gain: it must print no clock figure
dead-pierce: $(VENV) tools
	rm -rf build/dead-pierce && mkdir -p build/dead-pierce
	rsync -a --exclude build --exclude .venv --exclude .git ./ build/dead-pierce/
	ln -s ../../.venv build/dead-pierce/.venv
	cd build/dead-pierce && patch -p1 < tests/faults/dead_pierce.patch
	-cd build/dead-pierce && signoff sim signoff/epiq.toml osc --corner tt
	@log=build/dead-pierce/build/signoff/epiq.sim.osc/spec/osc/tt/command.log; cat $$log; \
	  grep -q "^growth_per_s" $$log || { echo "dead-pierce: the osc bench gave no growth figure"; exit 1; }; \
	  ! grep -q "^f_clk_khz" $$log || { echo "dead-pierce: a clock figure for a stage with no gain"; exit 1; }

# ---- not built yet -----------------------------------------------------------
layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

# ---- tests and sign-off ------------------------------------------------------
test: pytest signoff pending

pytest: $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: $(VENV) tools
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending

clean:
	rm -rf build spec
