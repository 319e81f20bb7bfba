PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sislok.toml
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

# python packages the benches and tests import, installed before anything runs
PACKAGES := build/.packages

.PHONY: all loop loop-full loop-release ramp-reverse check test rtl rtl-lint logic-check crossings signoff wires-2x pending bench-% ring benches plots tools clean flow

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

# whole loop released from the centre tap with the pump enabled at that edge, outside CI
loop-release: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) loop_release --corner $(CORNER)

# ramp calibrated at 125 C, to -40 C and back, outside CI
ramp-reverse: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) ramp_reverse --corner $(CORNER)

ring: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

bench-%: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

benches: bench-pfd bench-pump bench-pump_start bench-preset bench-ref bench-reg bench-buf bench-div

check: test rtl pending signoff

# each block's shortest bench once at the specification's crossings, outside CI
CROSSING_BENCHES := pfd pump preset ref reg reg_cold buf div ring
JOBS ?= 2

# Every crossing runs even where an earlier one misses a row, and the target fails at the
# end if any did, because a row held at a crossing outside its own corners still stops sim.
crossings: $(PACKAGES) tools
	status=0; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss --at temp=-40 -j $(JOBS) --out build/crossings/ss_cold || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --at vdd=0.665 --at temp=125 -j $(JOBS) --out build/crossings/ff_hot_low_supply || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --at res_scale=1.2 --at cap_scale=1.2 -j $(JOBS) --out build/crossings/ff_passives_high || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss --at res_scale=0.8 --at cap_scale=0.8 -j $(JOBS) --out build/crossings/ss_passives_low || status=1; \
	exit $$status

test: $(PACKAGES)
	$(PYTHON) -m pytest tests -q

RTL := $(sort $(wildcard rtl/*.sv))

rtl: rtl-lint logic-check

# icarus, verilator and yosys each read the control logic
rtl-lint: tools
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/cosim.vvp $(RTL)
	verilator --lint-only -Wall --top-module sislok_ctrl_cosim $(RTL)
	yosys -q -p "read_slang --top sislok_ctrl $(RTL); synth -top sislok_ctrl; check -assert"

# sequence and lock-detector checks of the logic with a behavioural ring
logic-check: tools
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sequence.vvp -s sislok_ctrl_sequence_tb tb/sislok_ctrl_sequence_tb.sv $(RTL)
	vvp -n build/rtl/sequence.vvp
	iverilog -g2012 -o build/rtl/lock.vvp -s sislok_lock_detect_tb tb/sislok_lock_detect_tb.sv rtl/sislok_lock_detect.sv
	vvp -n build/rtl/lock.vvp

# the control logic through the stock OpenROAD flow, timed at the kit's slow and fast corners
flow: $(PACKAGES) tools
	$(SIGNOFF) sim $(CONFIG) flow

signoff: $(PACKAGES) tools
	$(SIGNOFF) run $(CONFIG)

# the whole sign-off with every wire load doubled, outside CI, into its own folder
wires-2x: $(PACKAGES) tools
	$(SIGNOFF) run -D wire=2x $(CONFIG) --out build/signoff/wires-2x

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# from the run folders of make ring, make loop and make bench-noise at tt
plots: $(PACKAGES)
	$(PYTHON) -m model.plots
	$(PYTHON) -m model.noise build/signoff/sislok.sim.noise/spec/noise/tt/noise doc/plots/phase_noise_tt.png

clean:
	rm -rf build
