# glomatch build and check

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
MAGS := $(CELLS:%=build/mag/%.mag)
LIBRARY := $(wildcard lib/glomatch/*.tcl) tools/magic_cell.tcl
CONFIGS := signoff/primitives.toml

export OMP_NUM_THREADS := 1

.PHONY: all check test structure signoff clean

all: $(MAGS)

# Draw one cell in its own Magic job
build/mag/%.mag: layout/%.tcl $(LIBRARY)
	@mkdir -p build/log
	@GLOMATCH_CELL=$* GLOMATCH_MAG=build/mag GLOMATCH_GDS=build/gds GLOMATCH_SPICE=build/spice \
	  magic -dnull -noconsole -rcfile $(MAGICRC) tools/magic_cell.tcl \
	  > build/log/$*.layout.log 2>&1 || { cat build/log/$*.layout.log; exit 1; }
	@grep '^magic_cell:' build/log/$*.layout.log

check: test structure signoff

# Run the tests and sign-off with their wall times
test: all
	@start=$$(date +%s); tclsh tests/run.tcl || exit 1; \
	  echo "make test took $$(( $$(date +%s) - start )) s"

# Check dummies and guard rings of every listed cell
structure: all
	@start=$$(date +%s); tools/structure -table layout/structure.list -dir build/mag || exit 1; \
	  echo "make structure took $$(( $$(date +%s) - start )) s"

signoff: all
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
