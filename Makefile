# ------------------------------------------------------------------------------
# Makefile : KITAP build, tests and sign-off
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/kitap.toml
COSIM   := build/cosim/kitap_ctrl_cosim.so
CORNER  ?= typical

CROSSINGS_CONFIG := crossings/kitap_crossings.toml
CROSSINGS        ?= fast_hot_1v08,slow_hot_1v08,slow_cold_bcs,fast_hot_wcs
CROSSINGS_OUT    ?= build/crossings
CROSSINGS_BENCH  := startup quadgen slicer_offset array_weights interpolator

.PHONY: all cosim test unit signoff demo crossings pending layout netlist layout-png clean

all: cosim

# ==============================================================================
# Integrator for d_cosim
# ==============================================================================

# The integrator is Verilated into a static library and linked with the
# benches' own d_cosim shim (benches/kitap_ctrl_cosim.cpp), which includes
# ngspice's interface headers from the installed ngspice. The build prints
# the ports that the shim addresses (cosim_ports.txt).
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
NGSPICE_SRC    := $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
COSIM_OBJ      := build/cosim/obj
COSIM_FLAGS    := -fpic -Os -faligned-new -DVERILATOR=1 -DVM_COVERAGE=0 -DVM_SC=0 \
                  -DVM_TIMING=0 -DVM_TRACE=0 -DVM_TRACE_FST=0 -DVM_TRACE_VCD=0 -DVM_TRACE_SAIF=0

$(COSIM): rtl/kitap_ctrl.sv rtl/kitap_ctrl_cosim.sv benches/kitap_ctrl_cosim.cpp
	rm -rf build/cosim && mkdir -p build/cosim
	test -f $(NGSPICE_SRC)/ngspice/cosim.h || { echo "missing: $(NGSPICE_SRC)/ngspice/cosim.h"; exit 1; }
	verilator --cc --build -j 1 --Mdir $(COSIM_OBJ) --prefix Vkitap_ctrl_cosim \
		--top-module kitap_ctrl_cosim -CFLAGS -fpic \
		rtl/kitap_ctrl.sv rtl/kitap_ctrl_cosim.sv > build/cosim/verilator.log 2>&1 \
		|| { tail -20 build/cosim/verilator.log; exit 1; }
	g++ -shared $(COSIM_FLAGS) -I$(COSIM_OBJ) -I$(VERILATOR_ROOT)/include \
		-I$(VERILATOR_ROOT)/include/vltstd -I$(NGSPICE_SRC) \
		benches/kitap_ctrl_cosim.cpp $(COSIM_OBJ)/libVkitap_ctrl_cosim.a \
		$(COSIM_OBJ)/libverilated.a -pthread -latomic -o $(COSIM)
	grep -h -E "VL_(IN|OUT)" $(COSIM_OBJ)/Vkitap_ctrl_cosim.h | tr -d ' ' > build/cosim/cosim_ports.txt
	diff -u tests/cases/cosim_ports.txt build/cosim/cosim_ports.txt

cosim: $(COSIM)

# ==============================================================================
# Tests and sign-off
# ==============================================================================

unit: cosim
	tclsh tests/all.tcl

signoff: cosim netlist
	cat signoff/pending
	signoff run signoff/kitap_pi_array.toml
	signoff run $(CONFIG)

test: unit signoff

pending:
	cat signoff/pending

# ==============================================================================
# Drawn interpolator array
# ==============================================================================

# Magic draws the array from the kit's generators, and a KLayout script adds
# the resistor implant layers that Magic leaves out of its GDS.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_GDS  := build/gds/kitap_pi_array.gds
PYTHON_EXE ?= python3

$(ARRAY_GDS): layout/kitap_pi_array.tcl layout/mend_gds.py
	mkdir -p build/gds && rm -f $(ARRAY_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kitap_pi_array.tcl \
		> build/gds/kitap_pi_array.log 2>&1 < /dev/null \
		|| { tail -20 build/gds/kitap_pi_array.log; exit 1; }
	test -s $(ARRAY_GDS) || { tail -20 build/gds/kitap_pi_array.log; exit 1; }
	$(PYTHON_EXE) layout/mend_gds.py $(ARRAY_GDS)

# Magic's netlist of the drawn array, less the floating resistor-body nodes,
# is the one that every bench simulates
ARRAY_NETLIST := build/netlist/kitap_pi_array.spice

$(ARRAY_NETLIST): $(ARRAY_GDS) scripts/reduce_netlist.tcl
	mkdir -p build/netlist
	signoff extract -D netlist= signoff/kitap_pi_array.toml kitap_pi_array
	tclsh scripts/reduce_netlist.tcl build/extracted/kitap_pi_array.spice $(ARRAY_NETLIST)

layout: $(ARRAY_GDS)

netlist: $(ARRAY_NETLIST)

layout-png: $(ARRAY_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(ARRAY_GDS) doc/pi_array_layout.png

# ==============================================================================
# Demonstration: one acquisition at typical
# ==============================================================================

demo: cosim
	signoff sim $(CONFIG) acquire --corner $(CORNER)
	tclsh scripts/demo.tcl build/signoff/kitap.sim.acquire/spec/acquire/$(CORNER) doc/acquire_$(CORNER).png

# ==============================================================================
# Corner crossings, outside CI
# ==============================================================================

# each block's shortest bench once at every crossing, nominal only
crossings: cosim
	signoff validate $(CROSSINGS_CONFIG)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCH) --corner $(CROSSINGS) \
		--samples 0 -j 4 --out $(CROSSINGS_OUT)

clean:
	rm -rf build
