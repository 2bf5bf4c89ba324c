PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/subtank.toml
# Oversubscribed on purpose: every run starts at once, so the longest benches are not queued behind the short ones
JOBS ?= 40

.PHONY: all setup rtl test logic packet burst plots signoff sim records record-step record-tank record-crossings record-mixer record-bias clean
LONG := bench/long/subtank.toml
ALL_CORNERS := tt,ss_cold,ff_hot

all: rtl

setup:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@for tool in ngspice iverilog vvp $(SIGNOFF); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

# RTL FOR CO-SIMULATION
rtl: build/rtl/subtank_ctrl_cosim.vvp

build/rtl/subtank_ctrl_cosim.vvp: rtl/subtank_ctrl.sv rtl/subtank_ctrl_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests

logic: setup
	bash tests/rtl/run.sh

# BENCHES
# The eye benches take hours at their 3 ps step, so they run from their own configuration, outside CI
packet: setup rtl
	$(SIGNOFF) sim $(LONG) packet --corner tt

burst: setup rtl
	$(SIGNOFF) sim $(LONG) burst --corner $(or $(CORNER),$(ALL_CORNERS))

sim: setup rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: setup rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# DATASHEET PLOT
# Drawn from the last make packet run, or from PACKET_RUN
PACKET_RUN ?= build/signoff/subtank.sim.packet/spec/packet/tt
PACKET_BITS := 6.7e-6:1,7.7e-6:0,8.7e-6:1,10.9e-6:1,11.9e-6:0,12.9e-6:1
plots: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m subtank.plots $(PACKET_RUN) --bits $(PACKET_BITS) --output doc/packet_eye.png \
	  --title "packet bench, tt, schematic: channel 1 bits 101, channel change at 9.2 us, channel 2 bits 101"

# RECORDS FOR THE DESIGN REVIEW
# record-step also writes the cost per time point of its 2 ps run
records: record-step record-tank

record-step record-tank record-crossings record-mixer record-bias: record-%: setup rtl
	$(PYTHON) -m subtank.records $*

clean:
	rm -rf build
