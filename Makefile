# ------------------------------------------------------------------------------
# Makefile : KITAP build, tests and sign-off
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/kitap.toml
COSIM   := build/cosim/kitap_ctrl_cosim.so
CORNER  ?= typical

.PHONY: all cosim test unit signoff demo pending clean

all: cosim

# ==============================================================================
# Integrator for d_cosim
# ==============================================================================

# vlnggen names its library after the first source ending in .v, so the
# wrapper is linked in under that name
$(COSIM): rtl/kitap_ctrl.sv rtl/kitap_ctrl_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/kitap_ctrl_cosim.sv build/cosim/kitap_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module kitap_ctrl_cosim \
		../../rtl/kitap_ctrl.sv kitap_ctrl_cosim.v > vlnggen.log 2>&1
	test -f $(COSIM) || { tail -20 build/cosim/vlnggen.log; exit 1; }
	grep -h VL_DATA build/cosim/kitap_ctrl_cosim_obj_dir/inputs.h \
		build/cosim/kitap_ctrl_cosim_obj_dir/outputs.h > build/cosim/cosim_ports.txt
	diff -u tests/cases/cosim_ports.txt build/cosim/cosim_ports.txt

cosim: $(COSIM)

# ==============================================================================
# Tests and sign-off
# ==============================================================================

unit: cosim
	tclsh tests/all.tcl

signoff: cosim
	cat signoff/pending
	signoff run $(CONFIG)

test: unit signoff

pending:
	cat signoff/pending

# ==============================================================================
# Demonstration: one acquisition at typical
# ==============================================================================

demo: cosim
	signoff sim $(CONFIG) acquire --corner $(CORNER)
	tclsh scripts/demo.tcl build/signoff/kitap.sim.acquire/spec/acquire/$(CORNER) doc/acquire_$(CORNER).png

clean:
	rm -rf build
