PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sislok.toml
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all loop loop-full check test signoff pending bench-% ring benches plots clean

all: loop

# typical-corner closed loop on transistors and the figures it prints
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# whole loop on transistors for 300 ns, about an hour of CPU
loop-full:
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER)

ring:
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

benches: bench-pfd bench-pump bench-preset bench-ref bench-reg bench-buf bench-div

check: test pending signoff

test:
	$(PYTHON) -m pytest tests -q

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

plots:
	$(PYTHON) -m model.plots

clean:
	rm -rf build
