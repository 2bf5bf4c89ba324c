PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/subtank.toml
# One run a core. signoff starts the runs in the order of the rows, so the long tank benches of the
# locked rows start first; with every run at once (-j 96, about 125 runs) the long ones got a twelfth of a
# core for their first half hour, and a CI run was on course for about 110 minutes
JOBS ?= $(shell nproc)

.PHONY: all setup rtl layout layout-picture test logic packet burst ber plots plot-burst plot-packet matplotlib datasheet signoff sim records record-step record-tank record-crossings record-map record-mixer record-bias record-ci clean
LONG := bench/long/subtank.toml

all: rtl

setup:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@for tool in ngspice iverilog vvp $(SIGNOFF); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

# RTL FOR CO-SIMULATION
rtl: build/rtl/subtank_ctrl_cosim.vvp

build/rtl/subtank_ctrl_cosim.vvp: rtl/subtank_ctrl.sv rtl/subtank_ctrl_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# LAYOUT
# The IF chain is drawn from the kit's PCells by a script; KLayout's Python module comes with PYTHON_EXE
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/ifchain.gds build/layout/ifchain_merged.spice

build/layout/ifchain.gds: layout/ifchain.py
	$(KLAYOUT_PYTHON) layout/ifchain.py $@

# Magic's C-only extraction, matched against the schematic, with its parallel fingers merged for the
# receiver's benches
build/extracted/ifchain.spice: build/layout/ifchain.gds ip/ifchain.spice
	$(SIGNOFF) extract signoff/ifchain.toml ifchain

build/layout/ifchain_merged.spice: build/extracted/ifchain.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

layout-picture: build/layout/ifchain.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/ifchain_layout.png

# TESTS
test: setup rtl matplotlib
	$(PYTHON) -m pytest -q tests

logic: setup
	bash tests/rtl/run.sh

# BENCHES
# The burst eye from the receive operating point, about half an hour at tt: prints eye_mv and draws the eye
BURST_RUN = build/burst/spec/burst/$(or $(CORNER),tt)
burst: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) burst --corner $(or $(CORNER),tt) --out build/burst
	@$(MAKE) --no-print-directory matplotlib
	$(PYTHON) -m subtank.plots $(BURST_RUN) --bits $(BURST_BITS) --output build/burst/burst_eye.png \
	  --title "burst bench, $(or $(CORNER),tt), extracted IF chain: channel 1 bits 101 at -50 dBm from 0.7 us"

# The model's bit-error curve at one corner: prints the curve from the bench's log and draws it
BER_RUN = build/ber/spec/ber/$(or $(CORNER),tt)
ber: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) ber --corner $(or $(CORNER),tt) --out build/ber
	@awk '/^Bit-error curve/ {found = 1; shown = 1} shown && !/^(Bit-error curve| )/ {shown = 0} shown; END {exit !found}' \
	  $(BER_RUN)/command.log || { echo "no bit-error curve in $(BER_RUN)/command.log" >&2; exit 1; }
	@$(MAKE) --no-print-directory matplotlib
	$(PYTHON) -m subtank.plots ber $(or $(CORNER),tt)=$(BER_RUN) --output build/ber/ber_curve.png

# The long packet takes about two hours at its 3 ps step, so it runs from its own configuration, outside CI
packet: setup rtl layout
	$(SIGNOFF) sim $(LONG) packet --corner tt

sim: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# The drawn IF chain first (DRC, LVS, extraction and its own row, under a minute), then the receiver
signoff: setup rtl layout
	status=0; \
	$(SIGNOFF) run signoff/ifchain.toml || status=$$?; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; \
	exit $$status

# DATASHEET PLOTS
# Drawn from the last make burst and make packet runs, or from BURST_RUN and PACKET_RUN
BURST_BITS := 1.2e-6:1,2.2e-6:0,3.2e-6:1
PACKET_RUN ?= build/signoff/subtank.sim.packet/spec/packet/tt
PACKET_BITS := 2.5e-6:1,3.5e-6:0,4.5e-6:1,6.7e-6:1,7.7e-6:0,8.7e-6:1
plots: plot-burst plot-packet

matplotlib: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

BURST_FROM ?= $(BURST_RUN)
plot-burst: matplotlib
	$(PYTHON) -m subtank.plots $(BURST_RUN) --bits $(BURST_BITS) --output doc/burst_eye.png \
	  --title "burst bench, tt, extracted IF chain, $(BURST_FROM): channel 1 bits 101 at -50 dBm from 0.7 us"

plot-packet: matplotlib
	$(PYTHON) -m subtank.plots $(PACKET_RUN) --bits $(PACKET_BITS) --output doc/packet_eye.png \
	  --title "packet bench, tt, schematic: channel 1 bits 101, channel change at 5.03 us, channel 2 bits 101"

# DATASHEET
# Plots and the results table of doc/datasheet.md, all from the run folders of the last make signoff, each
# folder overridable. The CI record names the run only if .ci/run wrote it after that sign-off run.
SIGNOFF_RUN ?= build/signoff/subtank
IFCHAIN_RUN ?= build/signoff/ifchain
CI_RECORD ?= build/ci/run.txt
GAIN_CORNER ?= tt
GAIN_RUN ?= $(SIGNOFF_RUN)/spec/ber/$(GAIN_CORNER)
BER_RUNS ?= tt=$(SIGNOFF_RUN)/spec/ber/tt ss_cold=$(SIGNOFF_RUN)/spec/ber/ss_cold ff_hot=$(SIGNOFF_RUN)/spec/ber/ff_hot
STARTUP_CORNER ?= tt
STARTUP_RUN ?= $(SIGNOFF_RUN)/spec/startup/$(STARTUP_CORNER)
DATASHEET_BURST_RUN ?= $(SIGNOFF_RUN)/spec/burst/tt
datasheet_ci = $(shell test -f $(SIGNOFF_RUN)/spec/values.csv && test $(CI_RECORD) -nt $(SIGNOFF_RUN)/spec/values.csv && echo --ci $(CI_RECORD))
datasheet_from = $(if $(datasheet_ci),CI run of $(shell sed -n 's/^revision=//p' $(CI_RECORD)),$(DATASHEET_BURST_RUN))

datasheet: matplotlib layout-picture
	$(PYTHON) -m subtank.plots gain $(GAIN_RUN) --corner $(GAIN_CORNER) --output doc/gain.png $(datasheet_ci)
	$(PYTHON) -m subtank.plots ber $(BER_RUNS) --output doc/ber_curve.png $(datasheet_ci)
	$(PYTHON) -m subtank.plots startup $(STARTUP_RUN) --corner $(STARTUP_CORNER) --output doc/startup.png $(datasheet_ci)
	@$(MAKE) --no-print-directory plot-burst BURST_RUN=$(DATASHEET_BURST_RUN) BURST_FROM="$(datasheet_from)"
	$(PYTHON) -m subtank.datasheet $(SIGNOFF_RUN) --ifchain $(IFCHAIN_RUN) --model $(datasheet_ci) --output doc/datasheet.md
	$(PYTHON) -m subtank.datasheet $(SIGNOFF_RUN) $(datasheet_ci) --output README.md

# RECORDS FOR THE DESIGN REVIEW
# record-step also writes the cost per time point of its 2 ps run
records: record-step record-tank

record-step record-tank record-crossings record-mixer record-bias: record-%: setup rtl layout
	$(PYTHON) -m subtank.records $*

# lna_ac holds no IF chain and no logic, so the map needs neither the layout nor the RTL
record-map: setup
	$(PYTHON) -m subtank.records map

# Reads the run folders and build/ci/run.txt that the last .ci/run left in this tree
record-ci:
	$(PYTHON) -m subtank.records ci

clean:
	rm -rf build
