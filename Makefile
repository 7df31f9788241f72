# glomatch build and check

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
MAGS := $(CELLS:%=build/mag/%.mag)
LIBRARY := $(wildcard lib/glomatch/*.tcl) tools/magic_cell.tcl
CONFIGS := signoff/primitives.toml signoff/tcam.toml

export OMP_NUM_THREADS := 1

.PHONY: all check test structure signoff study study_array study_drawn m2_sweep bank_figures cost crossings three_word clean

all: $(MAGS)

# Draw one cell in its own Magic job
build/mag/%.mag: layout/%.tcl $(LIBRARY)
	@mkdir -p build/log
	@GLOMATCH_CELL=$* GLOMATCH_MAG=build/mag GLOMATCH_GDS=build/gds GLOMATCH_SPICE=build/spice \
	  magic -dnull -noconsole -rcfile $(MAGICRC) tools/magic_cell.tcl \
	  > build/log/$*.layout.log 2>&1 || { cat build/log/$*.layout.log; exit 1; }
	@grep '^magic_cell:' build/log/$*.layout.log

# Tile the array from its cells
build/mag/tcam_array.mag: build/mag/tcam_cell.mag build/mag/tcam_dummy.mag build/mag/sl_driver.mag

# Tile the blocks from the bank, the column, the latch and the array
build/mag/tcam8x16.mag: build/mag/bias_bank.mag build/mag/mlsa_af.mag build/mag/srcoff_latch.mag build/mag/tcam_array.mag
build/mag/tcam8x16_cr.mag: build/mag/bias_bank_cr.mag build/mag/mlsa_cr.mag build/mag/srcoff_latch.mag build/mag/tcam_array.mag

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

# Run the MLSA design study at schematic level
# Takes about an hour of eight cores, so it is not part of make check.
# The grid holds the crossings slow-cold and fast-hot at low supply, so only the search set repeats them.
STUDY := signoff sim signoff/mlsa_study.toml
STUDY_SEARCH := search_af search_af_sp search_cr ibias_af
STUDY_ENERGY := energy_af energy_af_sp
STUDY_REPORTS := doc/reports/study

study:
	@mkdir -p $(STUDY_REPORTS)
	$(STUDY) budget --schematic --out build/study/budget > $(STUDY_REPORTS)/budget.txt
	GLOMATCH_WIRE=build/study/wire magic -dnull -noconsole -rcfile $(MAGICRC) tools/wire_capacitance.tcl \
	  | grep '^wire' > $(STUDY_REPORTS)/wire.txt
	$(STUDY) $(STUDY_SEARCH) --schematic --out build/study/corners > $(STUDY_REPORTS)/corners_search.txt
	$(STUDY) $(STUDY_SEARCH) --schematic --at vdd=1.08,1.32 --at temp=0,85 --out build/study/grid > $(STUDY_REPORTS)/grid_search.txt
	$(STUDY) $(STUDY_SEARCH) --schematic --corner ss --at vdd=1.08 --at temp=0 --out build/study/slow_cold > $(STUDY_REPORTS)/slow_cold_search.txt
	$(STUDY) $(STUDY_SEARCH) --schematic --corner ff --at vdd=1.08 --at temp=85 --out build/study/fast_hot > $(STUDY_REPORTS)/fast_hot_search.txt
	$(STUDY) $(STUDY_SEARCH) --schematic --corner tt --samples 40 --out build/study/samples > $(STUDY_REPORTS)/samples_tt.txt
	$(STUDY) $(STUDY_ENERGY) --schematic --out build/study/corners_energy > $(STUDY_REPORTS)/corners_energy.txt
	$(STUDY) $(STUDY_ENERGY) --schematic --at vdd=1.08,1.32 --at temp=0,85 --out build/study/grid_energy > $(STUDY_REPORTS)/grid_energy.txt
	/usr/bin/time -f "cost_af: cpu_seconds = %U, wall_seconds = %e" -o $(STUDY_REPORTS)/cost.txt \
	  $(STUDY) cost_af --schematic --corner tt -j 1 --out build/study/cost > /dev/null

# Run the MLSA study on the drawn array
# The benches take the array's extracted netlist, so the array is drawn first. About 40 minutes of eight cores.
STUDY_ARRAY := search_af_array search_cr_array

study_array: build/mag/tcam_array.mag
	@mkdir -p $(STUDY_REPORTS)
	$(STUDY) $(STUDY_ARRAY) --out build/study/array_corners > $(STUDY_REPORTS)/array_corners_search.txt
	$(STUDY) search_af_array --at vdd=1.08,1.32 --at temp=0,85 --out build/study/array_grid > $(STUDY_REPORTS)/array_grid_search.txt
	for corner in tt ss ff; do \
	  $(STUDY) search_af_array --corner $$corner --samples 40 --out build/study/array_samples_$$corner \
	    > $(STUDY_REPORTS)/array_samples_$$corner.txt || exit 1; \
	done
	$(STUDY) search_af_array --corner ss --at vdd=1.08 --at temp=0 --samples 40 --out build/study/array_slow_cold_samples \
	  > $(STUDY_REPORTS)/array_slow_cold_samples.txt
	$(STUDY) search_af_array --corner ff --at vdd=1.08 --at temp=85 --samples 40 --out build/study/array_fast_hot_samples \
	  > $(STUDY_REPORTS)/array_fast_hot_samples.txt
	$(STUDY) energy_af_array --out build/study/array_corners_energy > $(STUDY_REPORTS)/array_corners_energy.txt
	$(STUDY) energy_af_array --at vdd=1.08,1.32 --at temp=0,85 --out build/study/array_grid_energy > $(STUDY_REPORTS)/array_grid_energy.txt

# Sweep M2 of the active-feedback MLSA at tt
# Run the study's search bench with the drawn bank, MLSA and latch
# Every cell beside the array is then extracted as well. About 20 minutes of eight cores.
DRAWN := signoff sim signoff/mlsa_drawn.toml
DRAWN_CELLS := build/mag/tcam_array.mag build/mag/bias_bank.mag build/mag/mlsa_af.mag build/mag/srcoff_latch.mag

study_drawn: $(DRAWN_CELLS)
	@mkdir -p $(STUDY_REPORTS)
	$(DRAWN) search_af_array --out build/study/drawn_corners > $(STUDY_REPORTS)/drawn_corners_search.txt
	$(DRAWN) search_af_array --at vdd=1.08,1.32 --at temp=0,85 --out build/study/drawn_grid > $(STUDY_REPORTS)/drawn_grid_search.txt
	for corner in tt ss ff; do \
	  $(DRAWN) search_af_array --corner $$corner --samples 40 --out build/study/drawn_samples_$$corner \
	    > $(STUDY_REPORTS)/drawn_samples_$$corner.txt || exit 1; \
	done

m2_sweep:
	@mkdir -p $(STUDY_REPORTS)
	tools/m2_sweep.tcl tt 2/0.13 1/0.26 0.67/0.39 0.5/0.52 0.33/0.78 4/0.13 8/0.13 > $(STUDY_REPORTS)/m2_sweep.txt

# Run the bias bank's benches on the extracted cells
# Writes the figures over the grid and the samples, about a minute on eight cores.
BANK_BENCHES := ibias kick bank_wake bank_standby

bank_figures: build/mag/bias_bank.mag build/mag/mlsa_af.mag build/mag/srcoff_latch.mag
	@{ echo "Bias bank bench figures"; echo; \
	  echo "Written by make bank_figures at commit $$(git rev-parse --short HEAD) from"; \
	  echo "signoff sim signoff/tcam.toml $(BANK_BENCHES) --out build/bank_figures"; echo; \
	  signoff sim signoff/tcam.toml $(BANK_BENCHES) --out build/bank_figures; } > doc/reports/bank_bench_figures.txt

# Time one search of the extracted core block at tt on one core
# A benchmark for the CI budget, not a timed test. It includes the extraction that signoff sim runs first.
BLOCKS := build/mag/tcam8x16.mag build/mag/tcam8x16_cr.mag

cost: $(BLOCKS)
	@mkdir -p doc/reports
	@/usr/bin/time -f "%U %S %e" -o build/cost.time \
	  signoff sim signoff/tcam.toml search --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/cost > build/cost.txt || { cat build/cost.txt; exit 1; }
	@{ echo "Cost of one search of the extracted core block"; echo; \
	  echo "Written by make cost at commit $$(git rev-parse --short HEAD) from"; \
	  echo "signoff sim signoff/tcam.toml search --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/cost"; echo; \
	  grep '^search' build/cost.txt; echo; \
	  read user system wall < build/cost.time; \
	  echo "cpu_seconds = $$user (user) + $$system (system), wall_seconds = $$wall, with the extraction of both blocks"; \
	} > doc/reports/block_cost.txt
	@cat doc/reports/block_cost.txt

# Run the block's search bench at the crossings slow-cold and fast-hot at low supply
# Forty samples at each, outside CI. About 10 minutes of eight cores. The fast-hot run judges
# the row wrong_matches_fast_hot of signoff/tcam_extra.toml.
EXTRA := signoff sim signoff/tcam_extra.toml

crossings: $(BLOCKS)
	@mkdir -p doc/reports
	-$(EXTRA) search --corner ss --at vdd=1.08 --at temp=0 --samples 40 --out build/crossings/slow_cold \
	  > doc/reports/block_slow_cold.txt
	-$(EXTRA) search --corner ff --at vdd=1.08 --at temp=85 --samples 40 --out build/crossings/fast_hot \
	  > doc/reports/block_fast_hot.txt

# Run the three-word search pattern over 40 samples at tt and ff
# This is the row iml_ratio_three_mc of signoff/tcam_extra.toml, outside CI. About 10 minutes of eight cores.
three_word: $(BLOCKS)
	@mkdir -p doc/reports
	-@for corner in tt ff; do \
	  { echo "Three-word search pattern at $$corner"; echo; \
	    echo "Written by make three_word at commit $$(git rev-parse --short HEAD) from"; \
	    echo "$(EXTRA) search_three --corner $$corner --samples 40 --out build/three_word/$$corner"; echo; \
	    $(EXTRA) search_three --corner $$corner --samples 40 --out build/three_word/$$corner; \
	  } > doc/reports/block_three_word_$$corner.txt; \
	done

clean:
	rm -rf build
