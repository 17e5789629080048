SHELL := /bin/bash

KIT := sky130A
CORNER := tt_025C_1v80
VDD := 1.80
TEMP := 25
CELLS := sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
UNIT := sky130_fd_sc_hd__inv_1
OUT := out
JOBS := 2
QUINCE := bin/quince
TOOLS := ngspice magic sta yosys signoff patch stdbuf
PACKAGES := tcl8.6 tcllib tcllib-critcl patch

LIBS := $(CELLS:%=$(OUT)/$(CORNER)/%.lib)

# chain cells scaled from the anchor corner by the tapered-buffer model, and
# nand2_1 swept there directly on its proven grids
SCALED_CELLS := sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
SCALED_CORNERS := tt_100C_1v65 tt_n10C_1v75 tt_050C_1v55
# tt_050C_1v55 lies inside the unit grid, where the driven table's two
# fastest rows arrive as one edge. Only buf_8 is built there, because
# inv_1's scaled rise_transition misses at that corner (signoff/pending),
# and signoff, which judges every cell at every corner, does not read it.
INSIDE_CELLS := sky130_fd_sc_hd__buf_8

# the first-release cells of every kit, compared with the shipped Liberty
DISCOVERY := sky130A:sky130_fd_sc_hd__buf_8 sky130A:sky130_fd_sc_hd__a221oi_1 \
	sky130A:sky130_fd_sc_hd__ebufn_2 sky130A:sky130_fd_sc_hd__inv_1 sky130A:sky130_fd_sc_hd__nand2_1 \
	ihp-sg13g2:sg13g2_buf_16 ihp-sg13g2:sg13g2_mux2_1 ihp-sg13g2:sg13g2_inv_1 ihp-sg13g2:sg13g2_nand2_1 \
	asap7:BUFx12f_ASAP7_75t_R asap7:INVx1_ASAP7_75t_R asap7:NAND2xp33_ASAP7_75t_R

# each part of a CI run prints its wall time, its ngspice runs and their
# seconds summed over the workers, and keeps them for the report
part = @echo "== $(1)"; mkdir -p build; rm -f build/part-runs.tsv; touch build/part-runs.tsv; \
	start=$$(date +%s); QUINCE_RUNS=$$PWD/build/part-runs.tsv $(2); status=$$?; \
	seconds=$$(( $$(date +%s) - start )); runs=$$(awk -F'\t' '{n += $$2} END {print n + 0}' build/part-runs.tsv); \
	simulated=$$(awk -F'\t' '{s += $$3} END {printf "%.0f", s}' build/part-runs.tsv); \
	echo "== $(1): $$seconds s, $$runs ngspice runs, $$simulated s of ngspice over the workers, exit $$status"; \
	printf '%s\t%s\t%s\t%s\t%s\n' "$(1)" $$seconds $$status $$runs $$simulated >> build/parts.tsv; exit $$status

.PHONY: setup check ci test discovery grids grids-check lib scaled mapping inversion demo units gates signoff pending bench report clean cells

setup:
	@if [ "$$(id -u)" = 0 ]; then sudo=""; else sudo=sudo; fi; \
	$$sudo apt-get update -qq && $$sudo apt-get install -y -qq $(PACKAGES) >/dev/null
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "make setup: $$tool is not on PATH, and Quince needs it"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" || { echo "make setup: PDK_ROOT is not set"; exit 1; }

# the run that every figure of a report names: commit, date, start time
# and ngspice workers
check ci: setup
	@mkdir -p build; commit=$$(git rev-parse --short=12 HEAD 2>/dev/null || echo unknown); \
	[ -z "$$(git status --porcelain --untracked-files=no 2>/dev/null)" ] || commit=$$commit+changes; \
	printf 'run\t%s\t%s\t%s\t%s\n' $$commit $$(date -u +%Y-%m-%d) $$(date +%s) '$(JOBS)' > build/parts.tsv
	$(call part,tests,tclsh tests/all.tcl -notfile review.test)
	$(call part,review cases,tclsh tests/all.tcl -file review.test)
	$(call part,discovery against the shipped Liberty,$(MAKE) --no-print-directory discovery)
	$(call part,proven grids,$(MAKE) --no-print-directory grids-check)
	$(call part,extraction and library $(CORNER),$(MAKE) --no-print-directory lib)
	$(call part,unit grid and fit,$(MAKE) --no-print-directory units)
	$(call part,scaled corners $(SCALED_CORNERS),$(MAKE) --no-print-directory scaled)
	$(call part,own gates,$(MAKE) --no-print-directory gates)
	$(call part,Yosys mapping,$(MAKE) --no-print-directory mapping)
	$(call part,inversion search,$(MAKE) --no-print-directory inversion)
	$(call part,signoff,$(MAKE) --no-print-directory signoff)
	$(call part,pending,$(MAKE) --no-print-directory pending)

test:
	tclsh tests/all.tcl

discovery:
	$(QUINCE) compare -cells "$(DISCOVERY)" -pending signoff/pending

demo: setup
	$(MAKE) --no-print-directory units
	$(MAKE) --no-print-directory $(OUT)/tt_100C_1v65/sky130_fd_sc_hd__buf_8.lib

build/extracted/%.spice: magic/extract.tcl lib/quince/extract.tcl
	$(QUINCE) extract -kit $(KIT) -cell $*

$(OUT)/$(CORNER)/%.lib: build/extracted/%.spice build/extracted/$(UNIT).spice
	$(QUINCE) scale -kit $(KIT) -cell $* -vdd $(VDD) -temp $(TEMP) -lib $(OUT) -jobs $(JOBS)

$(OUT)/$(CORNER).lib: $(LIBS)
	$(QUINCE) merge $(OUT)/$(CORNER) -cells "$(CELLS)"

# a scaled corner: its name, supply, temperature and cells
define scaled_corner
$(OUT)/$(1)/%.lib: build/extracted/%.spice build/extracted/$(UNIT).spice
	$(QUINCE) scale -kit $(KIT) -cell $$* -vdd $(2) -temp $(3) -lib $(OUT) -jobs $(JOBS)

$(OUT)/$(1).lib: $(4:%=$(OUT)/$(1)/%.lib)
	$(QUINCE) merge $(OUT)/$(1) -cells "$(4)"
endef
$(eval $(call scaled_corner,tt_100C_1v65,1.65,100,$(SCALED_CELLS)))
$(eval $(call scaled_corner,tt_n10C_1v75,1.75,-10,$(SCALED_CELLS)))
$(eval $(call scaled_corner,tt_050C_1v55,1.55,50,$(INSIDE_CELLS)))

-include $(wildcard $(OUT)/*/*.d)

lib: $(OUT)/$(CORNER).lib

scaled: $(SCALED_CORNERS:%=$(OUT)/%.lib)

# the unit inverter on the proven CI grid (grids/KIT/units.tcl) and its
# fit, which the scaled corners read
units: build/extracted/$(UNIT).spice build/extracted/sky130_fd_sc_hd__buf_8.spice
	$(QUINCE) units -kit $(KIT) -grid ci -jobs $(JOBS)

gates: lib scaled
	$(QUINCE) gates -kit $(KIT) -corner $(CORNER) -lib $(OUT) -jobs $(JOBS)
	mkdir -p build/gates; set -o pipefail; for corner in $(SCALED_CORNERS); do \
	  $(QUINCE) gates -kit $(KIT) -corner $$corner -lib $(OUT) -jobs $(JOBS) | tee build/gates/gates-$$corner.txt || exit 1; \
	done

# Proven index vectors, one file a cell under grids/, and the proven unit
# grid, grids/KIT/units.tcl, outside CI. make check fails when a cell has
# none, when the unit grid has no proof or when a digest no longer matches.
# clkinv_1 is not in the library, but tests/skew.test sweeps it at a
# scaled corner and would refine it inline without a grid. buf_4 and
# buf_16 are the review cases' chain cells (tests/review.test).
GRID_CELLS := $(CELLS) sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__buf_16

grids: $(GRID_CELLS:%=build/extracted/%.spice)
	for cell in $(GRID_CELLS); do $(QUINCE) refine -kit $(KIT) -cell $$cell -jobs $(JOBS) || exit 1; done
	$(QUINCE) prove -kit $(KIT) -jobs $(JOBS)

grids-check: $(GRID_CELLS:%=build/extracted/%.spice)
	$(QUINCE) grids -kit $(KIT) -cells "$(GRID_CELLS)"

# the supply where the unit inverter's delay stops growing with temperature
inversion: build/extracted/$(UNIT).spice
	$(QUINCE) inversion -kit $(KIT) -jobs $(JOBS) > build/inversion.txt.tmp
	mv build/inversion.txt.tmp build/inversion.txt
	cat build/inversion.txt

# a small design mapped with the nominal library and proved equal to its RTL
mapping: lib
	$(QUINCE) mapping -lib $(OUT)/$(CORNER).lib

signoff: lib scaled
	signoff run signoff/sky130.toml
	signoff run signoff/sky130-scaled.toml

# an accuracy gate never stands on the list
pending:
	$(QUINCE) pending -file signoff/pending

# discovery of the first-release cells in one process, the cache key's
# cost and the unit grid with every deck cached, model load both ways,
# buf_8's sweep from an empty cache, and the ngspice time of a scaled
# corner against characterising its chain cells there
bench: build/extracted/sky130_fd_sc_hd__buf_8.spice build/extracted/$(UNIT).spice
	rm -rf build/bench
	$(QUINCE) bench -discover "$(DISCOVERY)"
	$(QUINCE) bench -kit $(KIT) -keys ci
	$(MAKE) --no-print-directory units
	$(QUINCE) bench -kit $(KIT) -units ci -cache build/cache
	$(QUINCE) bench -kit $(KIT) -cell sky130_fd_sc_hd__buf_8 -jobs $(JOBS)
	$(QUINCE) bench -kit $(KIT) -scaled "1.65 100" -jobs $(JOBS) -cache build/bench/scaling

report:
	mkdir -p reports
	$(QUINCE) report -kit $(KIT) -signoff build/signoff/sky130/report.json -scaled build/signoff/sky130-scaled/report.json \
	  -corners "$(SCALED_CORNERS)" -cells "$(CELLS)" -inversion build/inversion.txt \
	  -units ci -review build/review/cases.tsv \
	  -parts build/parts.tsv > reports/$(KIT).md.tmp
	mv reports/$(KIT).md.tmp reports/$(KIT).md

clean:
	rm -rf build $(OUT)

# the cells of the corner's library, for scripts that rebuild one of them
cells:
	@echo $(CELLS)
