PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MUREX_PARAMS ?= cells/dco.param
MUREX_GDS ?= build/gds

export PDK_ROOT PDK MUREX_PARAMS MUREX_GDS

NETLIST := build/netlist/dco.spice
LAYOUT_SOURCES := layout/build.tcl layout/draw.tcl layout/dcde.tcl layout/dco.tcl tool/murex/param.tcl

.PHONY: all netlist layout test signoff first-look clean

all: netlist layout
	signoff run signoff/dco.toml --only drc,lvs,pex

netlist: $(NETLIST)

$(NETLIST): cells/dco.spice $(MUREX_PARAMS) scripts/netlist.tcl tool/murex/param.tcl
	tclsh scripts/netlist.tcl $(MUREX_PARAMS) cells/dco.spice $@

layout: $(MUREX_GDS)/dco.gds

$(MUREX_GDS)/dcde.gds $(MUREX_GDS)/dco.gds &: $(MUREX_PARAMS) $(LAYOUT_SOURCES)
	mkdir -p $(MUREX_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > $(MUREX_GDS)/layout.log 2>&1 \
		|| { cat $(MUREX_GDS)/layout.log; exit 1; }
	@grep "^layout:" $(MUREX_GDS)/layout.log

test: netlist
	tclsh tests/run.tcl

signoff: netlist layout
	signoff run signoff/dco.toml

clean:
	rm -rf build

# One transient of the extracted ring at tt with every code at 0
first-look: netlist layout
	signoff extract signoff/dco.toml dco
	mkdir -p build/first_look
	cp $(PDK_ROOT)/$(PDK)/libs.tech/combined/spinit build/first_look/.spiceinit
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|; s|@PDK@|$(PDK)|' scripts/first_look.sp > build/first_look/first_look.sp
	cd build/first_look && ngspice -b first_look.sp > first_look.log 2>&1 || { tail -20 first_look.log; exit 1; }
	@grep -E '^(f_mhz|idd_ua) = ' build/first_look/first_look.log
