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

.PHONY: all logic test signoff pending check clean
.SECONDARY:

all: logic

logic: $(LOGIC_NETLISTS) $(LOGIC_COSIM)

build/logic/%.json: rtl/%.sv logic/synth.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp $(YOSYS) -q -l build/logic/$*.log -c logic/synth.tcl -- $* build/logic

build/logic/%.spice: build/logic/%.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $* $(STDCELL_SPICE) $@

build/logic/%.vvp: rtl/%.sv
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. The pending list is printed whatever the verdict.
signoff: logic
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config || status=1; \
	  table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
	  if [ -f $$table ]; then echo "Results of $$config:"; cat $$table; else echo "$$config wrote no results table"; fi; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

check: logic test signoff

clean:
	rm -rf build
