# Sakavel: build, simulate and test.
#   make build      the sequencer for co-simulation and the drawn core (build/gds)
#   make sim        the main job: the whole column at typical (column_job)
#   make sim BENCH=cds_settle CORNER=slow_cold   one bench at one corner
#   make test       sign-off: every configuration in signoff/, then the pending list
#   make lint       the RTL through Verilator's lint
#   make seq-reset  the sequencer's reset test in Icarus
#   make crossings  each block's shortest bench at the crossings of the ranges (outside CI)
SHELL := /bin/bash
IVERILOG ?= iverilog
BENCH ?= column_job
CORNER ?= typical
CONFIGS := signoff/sakavel.toml signoff/ls.toml signoff/ota.toml signoff/caparray.toml

RTL := rtl/seq.sv rtl/seq_cosim.sv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/gds/ota.gds build/gds/caparray.gds

.PHONY: build sim test lint seq-reset crossings clean

build: build/rtl/seq_cosim.vvp $(LAYOUTS)

build/rtl/seq_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# each layout script writes build/gds/CELL.gds itself; a script that fails
# or writes nothing fails the build
build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/gds/$*.log; exit 1; }

sim: build
	signoff sim signoff/sakavel.toml $(BENCH) --corner $(CORNER)

# the sequencer's reset test in Icarus (signoff's seq_reset bench runs this)
seq-reset: build/rtl/seq_reset_tb.vvp
	vvp -n $<

build/rtl/seq_reset_tb.vvp: rtl/seq.sv tests/rtl/seq_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/seq.sv tests/rtl/seq_reset_tb.sv

# crossings (review finding R20): three runs at a time, one folder a run;
# build/crossings/summary.txt holds every row, met or missed
XCORNERS := ss_cold_hi ff_hot_lo ss_rc_fast ff_rc_slow
XBENCHES := bias_start ls_delay cmp_az cmp_threshold sh_hold cds_settle ota_wrong ota_loop
crossings: build
	@rm -rf build/crossings; mkdir -p build/crossings
	@for c in $(XCORNERS); do for b in $(XBENCHES); do echo "$$c $$b"; done; done | \
	  xargs -P 3 -n 2 sh -c 'signoff sim tests/cases/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@cat build/crossings/*.log | grep -E '^row |rror' > build/crossings/summary.txt; cat build/crossings/summary.txt
	@! grep -qE 'missed|rror' build/crossings/summary.txt

lint:
	verilator --lint-only -Wall --top-module seq_cosim $(RTL)

test: build lint
	@status=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; \
	echo "== signoff/pending (open items, each with its reason)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
