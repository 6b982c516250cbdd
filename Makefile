# ---------------------------------------------------------------------------
# Makefile : leakage libraries, checks and sign-off
# ---------------------------------------------------------------------------

KITS                    := sky130_fd_sc_hd sg13g2_stdcell
CORNERS_sky130_fd_sc_hd := tt_n40C_1v80 tt_025C_1v80 tt_100C_1v80 tt_125C_1v80 tt_150C_1v80 ss_n40C_1v60 ff_n40C_1v95
CORNERS_sg13g2_stdcell  := typ_1p20V_m40C typ_1p20V_25C typ_1p20V_125C typ_1p20V_150C slow_1p08V_125C fast_1p32V_m40C

# CELLS names the cells of every corner (any cell of a kit's Liberty, or all) and
# TEMPS adds corners at the typical process and nominal supply. Empty means the
# cells of kit.toml with the mapping candidates, and the locked corners.
CELLS                   :=
TEMPS                   :=

# TIMING=all times every written cell at every written corner, and TIMING=sample the
# cells of kit.toml's [timing] at its corner, as CI does.
TIMING                  := all

CARGO                   := cargo
FOLDLEAK                := target/release/foldleak
LAUNCH                  :=
YOSYS                   := yosys
SIGNOFF                 := signoff

export OMP_NUM_THREADS  := 1
export TMPDIR           := /tmp

.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all leakage timing timing-check outputs datasheets help cells test unit oracle mapping oracle-reports mapping-reports extrapolation fit power design signoff pending samples reports reports-check study settle check-cells FORCE

# cells of kit.toml, then its mapping candidates, each once; reference corners in order
cell_list    := /^\[/ { section = $$0 } /^cells *=/ || (section == "[mapping]" && /= *\[/) { \
                  sub(/^[^[]*\[/, ""); sub(/\].*/, ""); gsub(/[",]/, " "); \
                  for (i = 1; i <= split($$0, names, " "); i++) if (!(names[i] in seen)) { seen[names[i]] = 1; printf "%s ", names[i] } }
cells_of     = $(shell awk '$(cell_list)' kits/$(1)/kit.toml)
refs_of      = $(shell sed -n 's/^reference *= *\[\(.*\)\]/\1/p' kits/$(1)/kit.toml | tr -d '",')
lib_of       = build/lib/$(1)/foldleak_$(1)__$(2).lib
stamp_of     = build/stamp/$(1)/$(2).stamp
written_of   = build/lib/$(1)/written.txt
cells_at     = $(if $(SELECTED_$(1)),$(SELECTED_$(1)),$(call cells_of,$(1)))
fragments_of = $(foreach c,$(2),$(foreach x,$(call cells_at,$(1),$(c)),build/lib/$(1)/$(c)/$(x).lib))
sheets_of    = $(call cells_at,$(1),)

# Corners and cells from TEMPS and CELLS, as `foldleak corners` last wrote them
# (EXTRA_KIT, SELECTED_KIT). `all` writes them first and then makes the outputs in
# a make of its own, which reads the fresh lists.
-include build/corners/corners.mk

# Corners whose library the kit comparison writes, as the last `make all` left them.
# The checks run in a make of their own after `all`, so they read the fresh lists.
$(foreach k,$(KITS),$(eval WRITTEN_$(k) := $(shell cat $(call written_of,$(k)) 2>/dev/null)))

WRITTEN  := $(foreach k,$(KITS),$(call written_of,$(k)))
ORACLES  := $(foreach k,$(KITS),$(foreach c,$(WRITTEN_$(k)),build/reports/oracle_$(k)_$(c).txt))
MAPPINGS := $(foreach k,$(KITS),$(foreach c,$(WRITTEN_$(k)),build/reports/mapping_$(k)_$(c).txt))
SHEETS   := $(foreach k,$(KITS),$(foreach x,$(call sheets_of,$(k)),build/datasheets/$(k)/$(x).svg))
POWERS   := $(foreach k,$(KITS),build/reports/power_$(k).txt)
DESIGNS  := $(foreach k,$(KITS),build/reports/design_$(k).txt)
SOURCES  := $(shell find src -name '*.rs') Cargo.toml Cargo.lock build.rs

all: leakage
	@$(MAKE) --no-print-directory timing

leakage: $(FOLDLEAK)
	@$(FOLDLEAK) corners $(foreach k,$(KITS),--kit $(k)) --cells='$(CELLS)' --temps='$(TEMPS)'
	@$(MAKE) --no-print-directory outputs

outputs: $(WRITTEN) $(SHEETS)
	@:

datasheets: all

help:
	@echo "make                every kit and corner characterised, compared with the kit's tables,"
	@echo "                    and the libraries that pass written (build/lib/KIT/)"
	@echo "make CELLS='dfrtp_1 a21oi_1' TEMPS='-40 25 85 125 150'"
	@echo "                    those cells (any of a kit's Liberty, or all) with the mapping candidates"
	@echo "                    at every corner, and typical corners at those temperatures, judged,"
	@echo "                    oracle-checked and drawn like the defaults but never signed off"
	@echo "make TIMING=sample  the timing of kit.toml's [timing] sample alone, as CI runs it"
	@echo "make leakage        the leakage libraries alone, without timing"
	@echo "make test           unit tests, oracle, mapping, extrapolation marks, power and design checks,"
	@echo "                    fit, committed reports, datasheet checks and both signoff runs"
	@echo "make datasheets     SVG and CSV leakage against temperature per cell (build/datasheets/KIT/)"
	@echo "make oracle         direct-op check of every written library"
	@echo "make mapping        Yosys mapping of designs/mapdemo.v onto every library"
	@echo "make extrapolation  extrapolation mark of every sg13g2 output at 125 and 150 C"
	@echo "make fit            static power model fit of both kits (build/reports/fit_KIT.md and .csv)"
	@echo "make power          OpenSTA report_power of designs/leakdemo.v against foldleak power"
	@echo "make design         designs/leakdemo.v on every library against a flattened op"
	@echo "make timing-check   the written nand4_1 delay against a second ngspice deck"
	@echo "make signoff        signoff run of both configurations"
	@echo "make pending        print signoff/pending"
	@echo "make cells KIT=K    the kit's cells of kit.toml, then its mapping candidates"
	@echo "make samples        refresh the Liberty samples under liberty/ and the datasheet samples"
	@echo "                    under datasheets/ from build/"
	@echo "make reports        refresh the kit comparison, audit and fit reports under reports/"
	@echo "make study          the extracted-netlist study of sky130 into reports/"
	@echo "make settle         settle time of every stored state at every corner into reports/"
	@echo "make check-cells KIT=K CORNER=C CELLS='A B'"
	@echo "                    direct-op check of those cells alone, as a fault's command"
	@echo "LAUNCH=...          prefix of each worker, e.g. 'srun -n1 -c1'"

$(FOLDLEAK): $(SOURCES)
	$(CARGO) build --release

# ---- corner stamps, workers, header and merge ----

# A stamp's recipe runs on every make but rewrites the stamp only when the corner's
# record or key changed. Make reads the stamp's time again after the recipe, so the
# fragments of an unchanged corner are not rebuilt. The stamp must never be .PHONY.
FORCE:

define corner_rules
$(call stamp_of,$(1),$(2)): $(FOLDLEAK) FORCE
	@$(FOLDLEAK) stamp --kit $(1) --corner $(2)

build/lib/$(1)/$(2)/%.lib: $(FOLDLEAK) $(call stamp_of,$(1),$(2)) kits/$(1)/kit.toml kits/$(1)/cells.toml kits/$(1)/leakage.sp
	$$(LAUNCH) $(FOLDLEAK) characterise --kit $(1) --corner $(2) --cell $$* --record

build/lib/$(1)/$(2)/header.lib: $(foreach c,$(call cells_at,$(1),$(2)),build/lib/$(1)/$(2)/$(c).lib)
	$(FOLDLEAK) header --kit $(1) --corner $(2)

build/reports/oracle_$(1)_$(2).txt: $(call lib_of,$(1),$(2)) kits/$(1)/oracle.sp kits/$(1)/cells.toml
	$(FOLDLEAK) oracle --kit $(1) --corner $(2)

build/reports/mapping_$(1)_$(2).txt: $(call lib_of,$(1),$(2)) designs/mapdemo.v designs/mapflop.v synth/map.tcl
	@mkdir -p build/reports build/mapping/$(1)_$(2)
	LIB=$$< DESIGN=designs/mapdemo.v TOP=mapdemo FLOP_DESIGN=designs/mapflop.v FLOP_TOP=mapflop \
	    MAPPING=build/lib/$(1)/mapping_$(2).txt REPORT=$$@ $(YOSYS) -q -l build/mapping/$(1)_$(2)/yosys.log -c synth/map.tcl
endef

$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)) $(EXTRA_$(k)),$(eval $(call corner_rules,$(k),$(c)))))

# ---- kit comparison and libraries ----

define kit_rules
build/compare/$(1).json: $(FOLDLEAK) $(call fragments_of,$(1),$(call refs_of,$(1))) $(wildcard build/corners/$(1).toml)
	$(FOLDLEAK) compare --kit $(1)

$(call written_of,$(1)): build/compare/$(1).json $(call fragments_of,$(1),$(CORNERS_$(1)) $(EXTRA_$(1))) signoff/$(1).toml signoff/pending
	$(FOLDLEAK) assemble --kit $(1)

build/datasheets/$(1)/%.svg: $(FOLDLEAK) $(call written_of,$(1))
	$(FOLDLEAK) datasheet --kit $(1) --cell $$*
endef

$(foreach k,$(KITS),$(eval $(call kit_rules,$(k))))

# ---- timing ----

# Timing runs in a make of its own after the leakage libraries, because the cells it
# times are those that the verdict writes. `foldleak timing-plan` lists their workers,
# and `foldleak timing-lib` merges their tables into the written libraries.
TIMED := $(foreach k,$(KITS),build/lib/$(k)/timed.txt)

ifneq ($(filter timing,$(MAKECMDGOALS)),)
include $(foreach k,$(KITS),build/lib/$(k)/timing_$(TIMING).mk)
endif

define timing_rules
build/lib/$(1)/timing_$(TIMING).mk: $(FOLDLEAK) $(call written_of,$(1)) kits/$(1)/kit.toml
	$(FOLDLEAK) timing-plan --kit $(1) --scope $(TIMING)

build/run/$(1)/%/timing.json: $(FOLDLEAK) $(call written_of,$(1)) kits/$(1)/timing.sp
	$$(LAUNCH) $(FOLDLEAK) time --kit $(1) --corner $$(firstword $$(subst /, ,$$*)) --cell $$(lastword $$(subst /, ,$$*))

# The scope file is rewritten only when TIMING changes, as a corner stamp is.
build/lib/$(1)/timing_scope.txt: FORCE
	@mkdir -p $$(@D)
	@echo $(TIMING) | cmp -s - $$@ || echo $(TIMING) > $$@

build/lib/$(1)/timed.txt: $(FOLDLEAK) $$(TIMINGS_$(1)) $(call written_of,$(1)) build/lib/$(1)/timing_scope.txt signoff/pending
	$(FOLDLEAK) timing-lib --kit $(1) --scope $(TIMING)
endef

$(foreach k,$(KITS),$(eval $(call timing_rules,$(k))))

timing: $(TIMED)

# ---- checks ----

unit: $(FOLDLEAK)
	$(CARGO) test --release
	bash tests/synth_check.sh
	bash tests/stamp_check.sh
	bash tests/temps_check.sh
	bash tests/ci_check.sh

oracle: all
	@$(MAKE) --no-print-directory oracle-reports
	bash tests/oracle_check.sh

mapping: all
	@$(MAKE) --no-print-directory mapping-reports

oracle-reports: $(ORACLES)

mapping-reports: $(MAPPINGS)

extrapolation: oracle mapping
	bash tests/extrapolation_check.sh

# the written nand4_1 delay against a second, hand-written deck
timing-check: all
	bash tests/timing_check.sh

# ---- design-level checks ----

# Both checks read build/lib/KIT/written.txt when they run, so they need no make
# of their own. A kit that writes no library gets a report that says so.
build/design/%/mapped.txt: build/lib/%/written.txt $(FOLDLEAK) designs/leakdemo.v synth/leakdemo.tcl kits/%/design.toml kits/%/leakdemo_map.v
	$(FOLDLEAK) map-design --kit $*

build/reports/power_%.txt: build/design/%/mapped.txt sta/leakage.tcl designs/leakdemo.probabilities
	$(FOLDLEAK) power-check --kit $*

build/reports/design_%.txt: build/design/%/mapped.txt kits/%/design.sp designs/leakdemo.vectors
	$(FOLDLEAK) design --kit $*

power: $(POWERS)
	bash tests/power_check.sh

design: $(DESIGNS)
	bash tests/design_check.sh

signoff/%.run: all
	$(SIGNOFF) run signoff/$*.toml

signoff: $(foreach k,$(KITS),signoff/$(k).run)

pending:
	@cat signoff/pending

# the default cell list of one kit, for the shell checks
cells:
	@test -n "$(KIT)" || { echo "cells needs KIT"; exit 1; }
	@echo $(call cells_of,$(KIT))

# ---- one kit, corner and cell list ----

# A planted fault is judged on the cells its patch touches. Their fragments are
# remade through the header, then merged into a library of those cells alone.
empty    :=
space    := $(empty) $(empty)
comma    := ,
CHECKED   = build/check/foldleak_$(KIT)__$(CORNER).lib

check-cells: build/lib/$(KIT)/$(CORNER)/header.lib $(foreach c,$(CELLS),build/lib/$(KIT)/$(CORNER)/$(c).lib)
	@test -n "$(KIT)" -a -n "$(CORNER)" -a -n "$(CELLS)" || { echo "check-cells needs KIT, CORNER and CELLS"; exit 1; }
	@mkdir -p build/check
	cat $< $(foreach c,$(CELLS),build/lib/$(KIT)/$(CORNER)/$(c).lib) build/lib/$(KIT)/$(CORNER)/footer.lib > $(CHECKED)
	$(FOLDLEAK) oracle --kit $(KIT) --corner $(CORNER) --cells $(subst $(space),$(comma),$(strip $(CELLS))) --lib $(CHECKED)

# samples held to the rebuilt libraries by [[rebuilt]]
# (sky130 writes no library while the kit comparison leaves every corner out)
# The typ_1p20V_25C sample carries the timing of kit.toml's [timing] cells, so it is
# refreshed after a TIMING=sample make, as CI builds it.
SAMPLES := liberty/foldleak_sg13g2_stdcell__typ_1p20V_125C.lib liberty/foldleak_sg13g2_stdcell__typ_1p20V_25C.lib

# one datasheet per kit, held to the rebuilt one on its plotted values by reports-check
SHEET_SAMPLES := datasheets/sky130_fd_sc_hd/nand4_1.svg datasheets/sg13g2_stdcell/nand4_1.svg

samples: $(SAMPLES) $(SHEET_SAMPLES)

liberty/%.lib: build/lib/sg13g2_stdcell/%.lib
	cp $< $@

# ---- static power model fit ----

# One ngspice -b deck per reference device and corner and one of off stacks per corner,
# set against every cell's results, so the fit follows the kit comparison's lists.
FITS := $(foreach k,$(KITS),build/reports/fit_$(k).md build/reports/fit_$(k).csv)

build/reports/fit_%.md: $(FOLDLEAK) kits/%/kit.toml kits/%/device.sp build/lib/%/written.txt signoff/pending
	$(FOLDLEAK) fit --kit $*

build/reports/fit_%.csv: build/reports/fit_%.md
	@test -f $@ || { echo "$@ missing after foldleak fit"; exit 1; }

fit: $(FITS)

datasheets/%.svg: build/datasheets/%.svg
	@mkdir -p $(@D)
	cp $< $@

# ---- committed reports ----

# reports/ keeps the last comparison, audit and fit of each kit. `make reports` copies them
# from build/reports, and `make test` fails while a committed copy differs from a fresh one.
REPORTS := $(foreach k,$(KITS),reports/compare_$(k).txt reports/audit_$(k).txt reports/fit_$(k).md reports/fit_$(k).csv)

build/reports/compare_%.txt: build/compare/%.json
	@test -f $@ || { echo "$@ missing after foldleak compare"; exit 1; }

build/reports/audit_%.txt: $(FOLDLEAK) kits/%/kit.toml
	$(FOLDLEAK) audit --kit $* > /dev/null

reports/%.txt: build/reports/%.txt
	cp $< $@

reports/%.md: build/reports/%.md
	cp $< $@

reports/%.csv: build/reports/%.csv
	cp $< $@

reports: $(REPORTS)

reports-check: $(patsubst reports/%,build/reports/%,$(REPORTS)) $(SHEETS) $(addprefix build/,$(SHEET_SAMPLES))
	@for report in $(REPORTS); do \
	    cmp -s $$report build/$$report || { echo "$$report differs from build/$$report: run make reports and commit it"; exit 1; }; \
	done
	@echo "committed reports equal the rebuilt ones: $(REPORTS)"
	@for sheet in $(SHEETS); do \
	    kit=$$(basename $$(dirname $$sheet)); cell=$$(basename $$sheet .svg); \
	    sample=$$(echo " $(SHEET_SAMPLES) " | grep -o " datasheets/$$kit/$$cell.svg " | tr -d ' '); \
	    $(FOLDLEAK) datasheet --kit $$kit --cell $$cell --check $${sample:+--committed $$sample} || exit 1; \
	done

# The study runs signoff extract and 32 batch decks (about 2 minutes on 2 cores), so it
# is run by hand and its text kept under reports/. It sets its plain figures beside the
# written flow's, so the sky130 comparison is made first.
study: $(FOLDLEAK) build/compare/sky130_fd_sc_hd.json
	$(FOLDLEAK) study-extracted --jobs 2
	cp build/reports/study_extracted_sky130.txt reports/study_extracted_sky130.txt

# ---- settle time of stored states ----

# Each latch and flip-flop of cells.toml is held for 10 s at every corner and set against
# the oracle's .nodeset op. The worker's settle_s is chosen from the slowest, so the
# measurement is run by hand and its text kept under reports/.
stored_of    = $(shell sed -n 's/^\[storage\.\(.*\)\]/\1/p' kits/$(1)/cells.toml)
settles_of   = $(foreach c,$(CORNERS_$(1)),$(foreach x,$(call stored_of,$(1)),build/reports/settle_$(1)_$(c)_$(x).txt))

define settle_rules
build/reports/settle_$(1)_$(2)_%.txt: $(FOLDLEAK) kits/$(1)/cells.toml kits/$(1)/kit.toml
	$(FOLDLEAK) settle --kit $(1) --corner $(2) --cell $$* --hold 10 > /dev/null
endef

$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(eval $(call settle_rules,$(k),$(c)))))

reports/settle_%.txt: $(call settles_of,sky130_fd_sc_hd) $(call settles_of,sg13g2_stdcell)
	cat $(call settles_of,$*) > $@

settle: $(foreach k,$(KITS),reports/settle_$(k).txt)

# stages in order, each with its wall time and the CPU time of its make
test: all
	@for stage in unit "oracle mapping" extrapolation "power design" fit timing-check reports-check signoff; do \
	    begin=$$(date +%s); \
	    /usr/bin/time -f '%U %S' -o build/stage.time $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "==== stage $$stage: $$(( $$(date +%s) - begin )) s wall, $$(awk '{ printf "%.0f", $$1 + $$2 }' build/stage.time) s CPU"; \
	done
