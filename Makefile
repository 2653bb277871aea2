PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MUREX_PARAMS ?= cells/dco.param
MUREX_GDS ?= build/gds

export PDK_ROOT PDK MUREX_PARAMS MUREX_GDS

NETLIST := build/netlist/dco.spice
STAGE_NETLIST := build/netlist/dcde_stage.spice
PAPER_NETLIST := build/netlist/dcde_paper.spice
FIT := build/fit/fit.json
FIT_SOURCES := $(addprefix tool/murex/,characterise.tcl fit.tcl devices.tcl corners.tcl param.tcl)
LAYOUT_SOURCES := layout/build.tcl layout/draw.tcl layout/dcde.tcl layout/dco.tcl tool/murex/param.tcl

.PHONY: all dco size netlist layout test signoff chain-dense fine-settling mono-ring crossings review study fit proof proof-extracted clean

# The main job: size the DCO, write its parameter file and sign off its
# layout, ending with the sized figures.
all: dco

dco: size
	$(MAKE) netlist layout
	signoff run signoff/dco.toml --only drc,lvs,pex
	@cat build/size/figures.txt

netlist: $(NETLIST) $(STAGE_NETLIST) $(PAPER_NETLIST)

$(NETLIST) $(STAGE_NETLIST) &: cells/dco.spice $(MUREX_PARAMS) scripts/netlist.tcl tool/murex/param.tcl
	tclsh scripts/netlist.tcl $(MUREX_PARAMS) cells/dco.spice $(NETLIST) $(STAGE_NETLIST)

$(PAPER_NETLIST): cells/dcde_paper.spice cells/dcde_paper.param scripts/netlist.tcl tool/murex/param.tcl
	tclsh scripts/netlist.tcl cells/dcde_paper.param cells/dcde_paper.spice $@

layout: $(MUREX_GDS)/dco.gds

$(MUREX_GDS)/dcde.gds $(MUREX_GDS)/dco.gds &: $(MUREX_PARAMS) $(LAYOUT_SOURCES)
	mkdir -p $(MUREX_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > $(MUREX_GDS)/layout.log 2>&1 \
		|| { cat $(MUREX_GDS)/layout.log; exit 1; }
	@grep "^layout:" $(MUREX_GDS)/layout.log

test: netlist $(FIT)
	tclsh tests/run.tcl

signoff: netlist layout $(FIT)
	signoff run signoff/dco.toml

CORNERS := tt ss_hot ff_cold

# The dense chain, every coarse code of each band, at the three corners:
# before each release and outside CI
chain-dense: netlist layout $(FIT)
	mkdir -p build/chain-dense
	for corner in $(CORNERS); do \
		CHAIN_DENSE=1 signoff sim signoff/dco.toml chain --corner $$corner > build/chain-dense/$$corner.txt 2>&1 \
			|| { tail -n 20 build/chain-dense/$$corner.txt; exit 1; }; \
		grep -E '^(chain:|overlap_mhz)' build/chain-dense/$$corner.txt | head -n 3; \
	done

# The fine bench with every step over P2 as well, at the three corners:
# P1 steps against P2 steps, outside CI
fine-settling: netlist layout
	mkdir -p build/fine-settling
	for corner in $(CORNERS); do \
		FINE_SETTLING=1 signoff sim signoff/dco.toml fine --corner $$corner > build/fine-settling/$$corner.txt 2>&1 \
			|| { tail -n 20 build/fine-settling/$$corner.txt; exit 1; }; \
		grep -E '^fine: settling, worst' build/fine-settling/$$corner.txt || exit 1; \
	done
	! grep -q 'OUTSIDE 2%' build/fine-settling/*.txt

clean:
	rm -rf build

# Device constants of the band stage at every corner

fit: $(FIT)

$(FIT): $(MUREX_PARAMS) signoff/dco.limits.toml $(FIT_SOURCES)
	bin/murex-tune characterise --corner tt --out build/fit
	bin/murex-tune characterise --corner ss_hot --out build/fit
	bin/murex-tune characterise --corner ff_cold --out build/fit
	bin/murex-tune fit build/fit

# The whole grid at tt against the prediction, on every core but one
JOBS ?= $(shell n=$$(nproc); echo $$((n > 1 ? n - 1 : 1)))
EXTRACTED := build/extracted/dco.spice

$(EXTRACTED): $(MUREX_GDS)/dco.gds $(NETLIST)
	signoff extract signoff/dco.toml dco

# The ring-level mismatch run: the 40 seeds of the mono row on the extracted
# dco, every fine code over P1, outside CI
mono-ring: $(EXTRACTED)
	rm -rf build/mono-ring
	mkdir -p build/mono-ring
	seq 1 40 | xargs -P $(JOBS) -I{} tclsh scripts/mono_ring.tcl $(EXTRACTED) {} build/mono-ring/seed{}.txt
	@grep -h '^ring seed' build/mono-ring/seed*.txt | sort -k3 -n > build/mono-ring/summary.txt
	@cat build/mono-ring/summary.txt
	@echo "monotonic rings: $$(grep -c 'monotonic 1' build/mono-ring/summary.txt) of $$(wc -l < build/mono-ring/summary.txt)"

# The range bench at the crossings of the corners and with the wiring
# scaled, outside CI
crossings: $(EXTRACTED)
	scripts/crossings.sh

proof: $(FIT) $(NETLIST)
	mkdir -p build/proof
	bin/murex-tune prove $(FIT) --corner tt --netlist $(NETLIST) --jobs $(JOBS) \
		--out build/proof/schematic > build/proof/schematic.txt || { tail -n 30 build/proof/schematic.txt; exit 1; }
	@grep -v '^[0-9#]' build/proof/schematic.txt

proof-extracted: $(FIT) $(EXTRACTED)
	mkdir -p build/proof
	bin/murex-tune prove $(FIT) --corner tt --netlist $(EXTRACTED) --wiring $(EXTRACTED) --jobs $(JOBS) \
		--out build/proof/extracted > build/proof/extracted.txt || { tail -n 30 build/proof/extracted.txt; exit 1; }
	@grep -v '^[0-9#]' build/proof/extracted.txt

# Extracted band DCO: wiring, end codes and settling at each corner, and the
# simulation cost at tt
study: netlist layout
	scripts/study.sh

# Short runs of the second review's cases on the paper stage
review: netlist
	scripts/run_deck.sh benches/review/settle.sp settle
	scripts/run_deck.sh benches/review/code_step.sp code_step
	scripts/run_deck.sh benches/review/lsb.sp lsb
	scripts/run_deck.sh benches/review/out_load.sp out_load
	scripts/run_deck.sh benches/review/ring.sp ring_tt tt 27
	scripts/run_deck.sh benches/review/ring.sp ring_ss_hot ss 125
	scripts/run_deck.sh benches/review/ring.sp ring_ff_cold ff -40

# SIZING
# Rounds of search, drawing, extraction and check (scripts/size_dco.sh), which
# write cells/dco.param, cells/dco.size and benches/expected.
size:
	scripts/size_dco.sh
