# Cruvia build, tests and sign-off

PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog
JOBS ?= $(shell nproc)
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC := cruvia_decode cruvia_seq
LOGIC_NETLISTS := $(LOGIC:%=build/logic/%.spice)
# RTL that the whole-macro transients run through d_cosim
LOGIC_COSIM := build/logic/cruvia_seq.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic layout crossings plots flow tb test signoff pending check clean
.SECONDARY:

all: logic layout

logic: $(LOGIC_NETLISTS) $(LOGIC_COSIM)

build/logic/%.json: rtl/%.sv logic/synth.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp $(YOSYS) -q -l build/logic/$*.log -c logic/synth.tcl -- $* build/logic

build/logic/%.spice: build/logic/%.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $* $(STDCELL_SPICE) $@

build/logic/%.vvp: rtl/%.sv
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -o $@ $<

# Drawn unit-pair array: GDS into build/, a picture of it into doc/
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/pairs.gds

build/layout/pairs.gds: layout/pairs.tcl
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pairs.tcl </dev/null
	$(KLAYOUT_PYTHON) scripts/layout_png.py $@ doc/pairs_layout.png

# Each block's shortest bench at the corner crossings, outside CI
crossings: logic layout
	$(PYTHON) scripts/crossings.py doc/crossings.rst

# Self-checking logic benches, RTL and gate level
tb: logic
	$(PYTHON) scripts/rtl_bench.py --out build/tb --no-make

# Logic through the stock OpenROAD flow, outside the sign-off's own run
flow:
	$(PYTHON) flow/run_flow.py --work build/flow

# Datasheet plots from the tables of a signoff run; RUN names that run on every plot
RESULTS ?= build/signoff/cruvia
plots:
	@test -n "$(RUN)" || { echo "error: name the run that made $(RESULTS), as in make plots RUN='CI run of COMMIT'" >&2; exit 1; }
	$(PYTHON) scripts/plots.py $(RESULTS) doc/plots --run "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. The macro's configuration takes most of the time on its
# transfer sweep, so the others run beside it on SIDE_JOBS cores and print afterwards.
# The pending list is printed whatever the verdict.
MAIN_CONFIG := signoff/cruvia.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SIDE_JOBS ?= 1

signoff: logic layout
	@mkdir -p build/signoff; status=0; \
	( side=0; for config in $(SIDE_CONFIGS); do \
	    signoff run -j $(SIDE_JOBS) $$config || side=1; \
	  done; exit $$side ) > build/signoff/side.log 2>&1 & side_pid=$$!; \
	signoff run -j $$(( $(JOBS) > $(SIDE_JOBS) + 1 ? $(JOBS) - $(SIDE_JOBS) : 1 )) $(MAIN_CONFIG) || status=1; \
	wait $$side_pid || status=1; cat build/signoff/side.log; \
	for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do \
	  table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
	  if [ -f $$table ]; then echo "Results of $$config:"; cat $$table; else echo "$$config wrote no results table"; fi; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

check: logic test signoff

clean:
	rm -rf build
