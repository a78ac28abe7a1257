.DELETE_ON_ERROR:

.PHONY: all setup control layout test modulator crossings clean

FRACTION ?= 0.25
PACKAGES = tcl tcllib patch

all: control layout

# Debian packages the scripts and tests use, installed where missing
setup:
	@missing=""; \
	for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
		apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $$missing; \
	fi

control: build/pledith_control.spice build/pledith_control_active.spice build/pledith_control.vvp

# abc can stall on a temporary folder it cannot use
build/pledith_control.spice: synth/pledith_control.tcl rtl/pledith_control.sv rtl/pledith_dither.sv | setup
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/pledith_control.log -c synth/pledith_control.tcl

# the cells that can switch in normal operation, for the modulator bench's logic run
build/pledith_control_active.spice: scripts/logic_active.tcl build/pledith_control.spice | setup
	tclsh scripts/logic_active.tcl $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice build/pledith_control.spice $@

# the same logic in Icarus, for the modulator bench's d_cosim
build/pledith_control.vvp: benches/pledith_control_cosim.v rtl/pledith_control.sv rtl/pledith_dither.sv benches/sg13g2_lgcp_1_behaviour.v | setup
	mkdir -p build
	iverilog -g2012 -s pledith_control_cosim -o $@ $^

# the drawn core from its script, as .mag and GDS in build/layout
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/pledith_amplifier.gds build/layout/pledith_switched_caps.gds build/layout/pledith_comparator.gds

build/layout/pledith_amplifier.gds build/layout/pledith_switched_caps.gds build/layout/pledith_comparator.gds &: layout/pledith_core.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pledith_core.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@if grep -q '^Error' build/layout/magic.log; then grep '^Error' build/layout/magic.log; exit 1; fi
	@for cell in pledith_amplifier pledith_switched_caps pledith_comparator; do \
		[ -s build/layout/$$cell.gds ] || { echo "Error: the layout script wrote no $$cell.gds" >&2; exit 1; }; \
	done
	klayout -zz -rd files="$$(echo build/layout/*.gds)" -r layout/extblock.py

test: setup control layout
	tclsh tests/all.tcl

# the main job: the whole modulator at the typical corner on a DC input
modulator: control
	signoff sim signoff/pledith.toml modulator --corner tt_1v20_27c --at fraction=$(FRACTION)

# the shortest bench of each block at the crossings of the specified ranges, outside CI, on the
# drawn core: the amplifier at the configuration's corners and its grid of supply and
# temperature, the other blocks at the crossing corners; results are recorded in doc/crossings.md
CROSSINGS ?= ss_1v08_85c,ff_1v08_85c,ss_1v08_m20c_bcs,ff_1v32_m20c,ff_1v32_85c_wcs
JOBS ?= 2
crossings: control layout
	signoff sim -j $(JOBS) benches/crossings.toml amplifier --samples 0 --out build/crossings/amplifier
	signoff sim -j $(JOBS) benches/crossings.toml comparator comparator_clocked switches --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks

clean:
	rm -rf build
