DESIGN ?= designs/vcro.toml
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ALYTUNE = target/release/alytune
SOURCES = $(shell find src -name '*.rs') Cargo.toml Cargo.lock

.PHONY: all netlist layout model test signoff clean

all: netlist layout
	@$(ALYTUNE) table $(DESIGN)

$(ALYTUNE): $(SOURCES)
	cargo build --release --locked

# NETLISTS
NETLISTS = $(addprefix build/spice/,vcro_tune.spice vcro_stage.spice vcro_enable.spice vcro_dummy.spice vcro.spice \
	vcro_bench.spice)

netlist: $(NETLISTS)

$(NETLISTS) &: $(DESIGN) $(ALYTUNE)
	$(ALYTUNE) netlist $(DESIGN) --out build/spice

# LAYOUT
LEAVES = vcro_stage vcro_enable vcro_dummy

layout: build/gds/vcro.gds

build/gds/vcro.gds: $(addprefix build/gds/,$(addsuffix .gds,$(LEAVES))) $(DESIGN) $(ALYTUNE)
	$(ALYTUNE) tile $(DESIGN) --out $@

build/layout/params.tcl: $(DESIGN) $(ALYTUNE)
	$(ALYTUNE) params $(DESIGN) --out $@

# Magic exits 0 when a script stops with an error, so the log is shown whenever
# the cell's size and DRC lines are missing.
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl build/layout/params.tcl
	$(MAGIC) $< > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@grep -E '^$*: .* magic DRC errors' build/layout/$*.log > /dev/null || (tail -20 build/layout/$*.log; exit 1)
	@grep -E '^$*:' build/layout/$*.log

# MODEL
# A comparison outside the agreement band is printed as a listed miss and does not
# stop the build.
model: $(ALYTUNE) netlist
	$(ALYTUNE) size $(DESIGN)
	$(ALYTUNE) compare $(DESIGN)

# TESTS AND SIGN-OFF
# The order follows CI: tests, every view from source, the model, then the whole
# sign-off run.
test: $(ALYTUNE)
	cargo test --release --locked
	$(MAKE) all
	$(MAKE) model
	$(MAKE) signoff

signoff: netlist layout
	signoff run signoff/vcro.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
