# iter-flop build and test

CELLS := A_dfre_1 B_dfre_1

# Cells whose layout does not build yet. Each stands in signoff/pending with its
# reason; make test tries it, prints the result, and goes on.
MISSED_LAYOUTS :=
BUILT_CELLS := $(filter-out $(MISSED_LAYOUTS),$(CELLS))

# Corners of the Liberty files, and the kit cells that are characterised in
# the same way for comparison
CORNERS := typ_1p20V_25C slow_1p08V_125C
REFERENCE_CELLS := sg13g2_dfrbpq_1 sg13g2_mux2_1

CASES := inv_t invw_t nand2_t nor2_t nand3_t a21oi_t o21ai_t and2_t mux2_t xor2_t lat_t lats_t dff_t

# Test cells whose layout does not build yet. make test tries each, prints the
# result, and goes on.
MISSED_CASES :=
BUILT_CASES := $(filter-out $(MISSED_CASES),$(CASES))

# Keep the checks in a variable, because a comma inside call would split its
# arguments.
CASE_CHECKS := drc,lvs,abutment,lef,pex,original

# Test cells that are characterised like library cells
CHAR_CASES := mux2_t nand2_t
REFERENCE_CHECKS := logic,liberty,arcs

JOBS := $(shell nproc)
BIN := build/target/release/iterflop
VENV := build/venv
VENV_STAMP := $(VENV)/installed
TECH := tech/sg13g2_template.toml tech/sg13g2_rules.toml
CELL_LEFS := $(BUILT_CELLS:%=build/lef/%.lef)
LIBRARY_LEF := build/lef/iterflop.lef
DEBIAN_PACKAGES := python3-venv

export ITERFLOP_PYTHON := $(CURDIR)/$(VENV)/bin/python

# Keep cargo's output in build/ so that the copies of the project that signoff
# makes for its faults start with a built generator.
export CARGO_TARGET_DIR := $(CURDIR)/build/target

# Rust toolchain
# With an empty HOME the rustup proxy on PATH finds no toolchain. Debian's cargo
# is used instead, with RUSTC set because cargo would otherwise call the proxy's
# rustc. Its crate cache goes to build/ unless CARGO_HOME is already set, so the
# copies that signoff makes for its faults keep the same crate paths and do not
# recompile every dependency.
ifeq ($(shell cargo --version >/dev/null 2>&1 && echo works),works)
CARGO := cargo
else
CARGO := /usr/bin/cargo
DEBIAN_PACKAGES += cargo
export CARGO_HOME ?= $(CURDIR)/build/cargo
export RUSTC := /usr/bin/rustc
export RUSTDOC := /usr/bin/rustdoc
endif

# Parallel layout
# A make started with -j already shares its job slots, and forcing -j again in
# the layout stage would only reset them.
LAYOUT_JOBS := $(if $(findstring -j,$(MAKEFLAGS)),,-j$(JOBS))

# Stage timer
define stage
start=$$(date +%s); ( $(2) ); status=$$?; \
echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

SUBMAKE := $(MAKE) --no-print-directory

.DELETE_ON_ERROR:
.PHONY: all install packages rust layout missed cases missed-cases library characterise characterise-cases views tech test \
	check unit benches models reference cases-models cases-signoff signoff clean FORCE

all:
	@$(call stage,install,$(SUBMAKE) install)
	@$(call stage,rust,$(SUBMAKE) rust)
	@$(call stage,layout,$(SUBMAKE) $(LAYOUT_JOBS) layout cases)
	@$(call stage,library,$(SUBMAKE) library)
	@$(call stage,characterise,$(SUBMAKE) characterise)
	@$(call stage,characterise-cases,$(SUBMAKE) characterise-cases)

# Debian packages
packages:
	@missing=""; \
	for package in $(DEBIAN_PACKAGES); do \
	  dpkg -s $$package 2>/dev/null | grep -q '^Status: install ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "installing Debian packages:$$missing"; \
	  if [ "$$(id -u)" -ne 0 ]; then echo "root is needed to install:$$missing"; exit 1; fi; \
	  apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y $$missing; \
	fi

# Solver environment
$(VENV_STAMP): solver/requirements.txt | packages
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r solver/requirements.txt
	touch $@

install: packages $(VENV_STAMP)

# Layout generator
$(BIN): FORCE | packages
	$(CARGO) build --release --locked -j $(JOBS)

rust: $(BIN)

# Cell layouts
define cell_rules
.PHONY: layout-$(1)
layout-$(1): build/gds/$(1).gds

build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).cdl cells/$(1)/layout.toml $(TECH) solver/solve.py $(BIN) $(VENV_STAMP)
	@mkdir -p build/gds build/lef
	@start=$$$$(date +%s); $(BIN) layout $(1); status=$$$$?; \
	echo "layout $(1): $$$$(( $$$$(date +%s) - start )) s"; exit $$$$status
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

layout: $(BUILT_CELLS:%=layout-%)

# Try each missed layout without failing the build
missed:
	@for cell in $(MISSED_LAYOUTS); do \
	  if $(SUBMAKE) layout-$$cell; then \
	    echo "listed miss now builds: layout of $$cell (remove it from MISSED_LAYOUTS and signoff/pending)"; \
	  else \
	    echo "listed miss: layout of $$cell does not build yet (see signoff/pending)"; \
	  fi; \
	done

# Test cell layouts
define case_rules
.PHONY: case-$(1)
case-$(1): build/cases/gds/$(1).gds

build/cases/gds/$(1).gds build/cases/lef/$(1).lef &: tests/cases/$(1)/$(1).cdl tests/cases/$(1)/layout.toml $(TECH) solver/solve.py $(BIN) $(VENV_STAMP)
	@mkdir -p build/cases/gds build/cases/lef
	@start=$$$$(date +%s); $(BIN) layout $(1) --library tests/cases --out build/cases; status=$$$$?; \
	echo "layout $(1): $$$$(( $$$$(date +%s) - start )) s"; exit $$$$status
endef

$(foreach cell,$(CASES),$(eval $(call case_rules,$(cell))))

cases: $(BUILT_CASES:%=case-%)

# Try each missed test cell without failing the build
missed-cases:
	@for cell in $(MISSED_CASES); do \
	  if $(SUBMAKE) case-$$cell; then \
	    echo "listed miss now builds: layout of test cell $$cell (remove it from MISSED_CASES)"; \
	  else \
	    echo "listed miss: layout of test cell $$cell does not build yet"; \
	  fi; \
	done

# Library LEF
$(LIBRARY_LEF): $(CELL_LEFS) $(BIN)
	$(BIN) lef-library --out $@ $(CELL_LEFS)

library: $(if $(BUILT_CELLS),$(LIBRARY_LEF))

# Extracted netlists
# signoff extract writes the netlist that the sign-off simulates, for kit
# cells from the kit's layout and for own cells from build/gds.
build/extracted/%.spice: signoff/iterflop.toml
	@mkdir -p build/extracted
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff extract signoff/iterflop.toml $* --to build/extracted

$(BUILT_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds

# Characterisation
# Each run of iterflop char already uses every core, so the runs go one
# after another.
define char_rules
build/char/$(2)/$(1).lib: build/extracted/$(1).spice $(BIN) $(wildcard cells/$(1)/function.toml) signoff/iterflop.limits.toml
	@start=$$$$(date +%s); $(BIN) char $(1) $(2) --out build/char; status=$$$$?; \
	echo "char $(1) $(2): $$$$(( $$$$(date +%s) - start )) s"; exit $$$$status
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(BUILT_CELLS) $(REFERENCE_CELLS),$(eval $(call char_rules,$(cell),$(corner)))))

build/lib/reference_%.lib: $(REFERENCE_CELLS:%=build/char/\%/%.lib) $(BIN)
	$(BIN) liberty $* --name iterflop_reference_$* --out $@ $(REFERENCE_CELLS:%=build/char/$*/%.lib)

build/lib/iterflop_%.lib: $(BUILT_CELLS:%=build/char/\%/%.lib) $(BIN)
	$(BIN) liberty $* --name iterflop_$* --out $@ $(BUILT_CELLS:%=build/char/$*/%.lib)

REFERENCE_LIBS := $(CORNERS:%=build/lib/reference_%.lib)
CELL_LIBS := $(if $(BUILT_CELLS),$(CORNERS:%=build/lib/iterflop_%.lib))

# Verilog models
# A cell without a layout has no Liberty yet, so its model has no specify block.
TYPICAL_LIB := build/lib/iterflop_typ_1p20V_25C.lib

define verilog_rules
build/verilog/$(1).v: cells/$(1)/function.toml $(BIN) $(if $(filter $(1),$(BUILT_CELLS)),$(TYPICAL_LIB))
	@mkdir -p build/verilog
	$(BIN) verilog $(1) --out $$@ $(if $(filter $(1),$(BUILT_CELLS)),--lib $(TYPICAL_LIB))
endef

$(foreach cell,$(CELLS),$(eval $(call verilog_rules,$(cell))))

build/reference/verilog/%.v: build/lib/reference_typ_1p20V_25C.lib $(BIN)
	@mkdir -p build/reference/verilog
	$(BIN) verilog $* --lib build/lib/reference_typ_1p20V_25C.lib --out $@

CELL_MODELS := $(CELLS:%=build/verilog/%.v)
REFERENCE_MODELS := $(REFERENCE_CELLS:%=build/reference/verilog/%.v)

.NOTPARALLEL: characterise
characterise: $(REFERENCE_LIBS) $(CELL_LIBS) $(CELL_MODELS) $(REFERENCE_MODELS)

# Test cell characterisation
build/cases/extracted/%.spice: build/cases/gds/%.gds signoff/cases.toml
	@mkdir -p build/cases/extracted
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff extract signoff/cases.toml $* --to build/cases/extracted

define case_char_rules
build/cases/char/$(2)/$(1).lib: build/cases/extracted/$(1).spice tests/cases/$(1)/function.toml build/cases/lef/$(1).lef $(BIN) signoff/iterflop.limits.toml
	@start=$$$$(date +%s); $(BIN) char $(1) $(2) --function tests/cases/$(1)/function.toml --lef build/cases/lef/$(1).lef \
	  --netlist build/cases/extracted/$(1).spice --out build/cases/char; status=$$$$?; \
	echo "char $(1) $(2): $$$$(( $$$$(date +%s) - start )) s"; exit $$$$status
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CHAR_CASES),$(eval $(call case_char_rules,$(cell),$(corner)))))

build/cases/lib/cases_%.lib: $(CHAR_CASES:%=build/cases/char/\%/%.lib) $(BIN)
	$(BIN) liberty $* --name iterflop_cases_$* --out $@ $(CHAR_CASES:%=build/cases/char/$*/%.lib)

build/cases/verilog/%.v: tests/cases/%/function.toml build/cases/lib/cases_typ_1p20V_25C.lib $(BIN)
	@mkdir -p build/cases/verilog
	$(BIN) verilog $* --function tests/cases/$*/function.toml --lib build/cases/lib/cases_typ_1p20V_25C.lib --out $@

.NOTPARALLEL: characterise-cases
characterise-cases: $(CORNERS:%=build/cases/lib/cases_%.lib) $(CHAR_CASES:%=build/cases/verilog/%.v)

# Committed views
views: library characterise
	mkdir -p lef verilog
	$(if $(BUILT_CELLS),cp $(CELL_LEFS) $(LIBRARY_LEF) lef/)
	$(if $(CELL_LIBS),mkdir -p lib && cp $(CELL_LIBS) lib/)
	cp $(CELL_MODELS) verilog/

# Generated technology files
tech: $(BIN)
	$(BIN) template --out tech/sg13g2_template.toml
	$(BIN) rules --out tech/sg13g2_rules.toml

# Tests and sign-off
# Every test stage runs even when the build or an earlier stage fails, so that
# each run shows the sign-off verdict and the pending list.
test:
	@status=0; \
	$(SUBMAKE) all || status=1; \
	( $(call stage,missed,$(SUBMAKE) missed) ); \
	$(SUBMAKE) missed-cases; \
	$(SUBMAKE) -k check || status=1; \
	exit $$status

.NOTPARALLEL: check
check: unit benches models reference cases-models cases-signoff signoff

unit:
	@$(call stage,unit,$(CARGO) test --release --locked -j $(JOBS) && python3 tests/char_summary_test.py && python3 tests/liberty_check_test.py && $(VENV)/bin/python tests/solve_parameters_test.py)

benches:
	@$(call stage,benches,status=0; for corner in typ slow; do for cell in A_dfre_1 B_dfre_1; do \
	benches/run_function.sh $$corner $$cell || status=1; done; done; exit $$status)

models:
	@$(call stage,models,tests/run_model.sh)

# Kit cells characterised by iterflop char, judged by the sign-off's model checks
reference:
	@$(call stage,reference,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	signoff run signoff/reference.toml --only $(REFERENCE_CHECKS))

# Characterised test cells, judged by the sign-off's model checks
cases-models:
	@$(call stage,cases-models,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	signoff run signoff/cases_models.toml --only $(REFERENCE_CHECKS))

# Clear make's own flags so that the fault builds that signoff starts in its
# copies of the project do not join this make's job slots.
cases-signoff:
	@$(call stage,cases-signoff,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	signoff run signoff/cases.toml --only $(CASE_CHECKS))

signoff:
	@$(call stage,signoff,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/iterflop.toml; \
	status=$$?; echo "signoff/pending:"; cat signoff/pending || status=1; exit $$status)

clean:
	rm -rf build target

FORCE:
