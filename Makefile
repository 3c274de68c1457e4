# zanchop build and test

PYTHON ?= python3
CONFIG = signoff/zanchop.toml
FSM = build/rtl/cal_fsm.vvp

.PHONY: all setup fsm layout layout-png channel checks test signoff-channel signoff-core plots long crossings clean

all: channel

# install the Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# compile the calibration FSM for d_cosim
fsm: $(FSM)

$(FSM): rtl/cal_fsm.sv rtl/clock_gate.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cal_fsm -o $@ $^

# draw the core with the kit's PCells (klayout.db)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/core.py

# the picture of the core in docs/
layout-png: layout
	klayout -zz -r layout/png.py

# run the whole channel at typ and print its figures; the channel simulates the core drawn and
# extracted, so every signoff run below needs the layout
channel: setup fsm layout
	signoff sim $(CONFIG) channel --corner typ

# design checks that no row judges: vcm and bias current
checks: setup layout
	signoff sim $(CONFIG) bias --corner typ,slow_cold,fast_hot

# unit tests, the design checks, the whole sign-off runs, then the datasheet's plots from them
# The two sign-off runs go side by side, so that the core's runs take the cores that the channel's
# run leaves idle at times instead of waiting for its end; each run's output is printed whole when
# it ends.
test: setup fsm layout
	$(PYTHON) -m pytest -q
	$(MAKE) checks
	$(MAKE) -j2 --output-sync=target signoff-channel signoff-core
	$(MAKE) plots

signoff-channel:
	signoff run $(CONFIG)

signoff-core:
	signoff run signoff/core.toml

# the datasheet's plots in docs/plots/ from a finished `signoff run $(CONFIG)` (make test runs it);
# the core's picture in docs/ is made by make layout-png
RUN = build/signoff/zanchop
plots: setup
	$(PYTHON) -m zanchop.plots $(RUN)

# outside CI: the gain bench's circuit for 250 ms at typ, recorded in docs/long-run.md
long: setup layout
	$(PYTHON) -m zanchop.outside long

# outside CI: each block's shortest bench at the crossing corners, recorded in docs/crossings.md
crossings: setup fsm layout
	$(PYTHON) -m zanchop.outside crossings

clean:
	rm -rf build
