PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sislok.toml
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

# python packages the benches and tests import, installed before anything runs
PACKAGES := build/.packages

.PHONY: all loop loop-full check test signoff pending bench-% ring benches plots tools clean

all: loop

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D)
	@touch $@

tools:
	@for tool in ngspice openvaf iverilog verilator yosys $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# typical-corner closed loop on transistors and the figures it prints
loop: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# whole loop on transistors for 300 ns, about an hour of CPU
loop-full: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER)

ring: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

bench-%: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

benches: bench-pfd bench-pump bench-preset bench-ref bench-reg bench-buf bench-div

check: test pending signoff

test: $(PACKAGES)
	$(PYTHON) -m pytest tests -q

signoff: $(PACKAGES) tools
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

plots: $(PACKAGES)
	$(PYTHON) -m model.plots

clean:
	rm -rf build
