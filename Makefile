# Sakavel build and tests
SHELL := /bin/bash
IVERILOG ?= iverilog
BENCH ?= column_job
CORNER ?= typical
CONFIGS := signoff/sakavel.toml signoff/ls.toml signoff/ota.toml signoff/caparray.toml

RTL := rtl/seq.sv rtl/seq_cosim.sv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/gds/ota.gds build/gds/caparray.gds

.PHONY: path build sim test lint seq-reset seq-bench flow mc psrr timing fpn-known plots crossings cpu clean

build: path build/rtl/seq_cosim.vvp $(LAYOUTS)

# ngspice lower-cases d_cosim's path: refuse a checkout it would break
path:
	@if printf '%s' "$(CURDIR)" | LC_ALL=C grep -q '[A-Z]'; then \
	  echo "build: $(CURDIR) has capitals; ngspice lower-cases the co-simulation path" \
	    "($(CURDIR)/build/rtl/seq_cosim.vvp), so check the project out under a lower-case path" >&2; \
	  exit 1; fi

build/rtl/seq_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# drawn core; an empty GDS fails
build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/gds/$*.log; exit 1; }

# one bench at one corner
sim: build
	signoff sim signoff/sakavel.toml $(BENCH) --corner $(CORNER)

# reset test, Icarus
seq-reset: build/rtl/seq_reset_tb.vvp
	vvp -n $<

build/rtl/seq_reset_tb.vvp: rtl/seq.sv tests/rtl/seq_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/seq.sv tests/rtl/seq_reset_tb.sv

# self-checking bench, Icarus and Verilator; failures summed
SEQ_BENCH := rtl/seq.sv model/column.sv tests/rtl/seq_bench.sv
seq-bench: build/rtl/seq_bench.vvp build/verilator/seq_bench/Vseq_bench
	@total=0; \
	for sim in icarus verilator; do \
	  case $$sim in \
	    icarus) log=build/rtl/seq_bench.log; run="vvp -n build/rtl/seq_bench.vvp";; \
	    *) log=build/verilator/seq_bench.log; run=build/verilator/seq_bench/Vseq_bench;; \
	  esac; \
	  $$run > $$log 2>&1 || { tail -20 $$log; echo "seq_bench: $$sim run failed"; exit 1; }; \
	  n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  [ $$(echo $$n | wc -w) -eq 1 ] || { tail -20 $$log; echo "seq_bench: $$sim printed no count"; exit 1; }; \
	  grep -vE '^failures = |^- |\$$finish' $$log | sed "s/^/$$sim: /"; \
	  echo "$$sim: $$n failed checks"; \
	  total=$$((total + n)); \
	done; \
	echo "failures = $$total"

build/rtl/seq_bench.vvp: $(SEQ_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(SEQ_BENCH)

build/verilator/seq_bench/Vseq_bench: $(SEQ_BENCH)
	@mkdir -p build/verilator
	verilator --binary --timing -j 2 --top-module seq_bench --Mdir $(@D) -o Vseq_bench \
	  $(SEQ_BENCH) > build/verilator/seq_bench.build.log 2>&1 || \
	  { tail -30 build/verilator/seq_bench.build.log; exit 1; }

# sequencer through the OpenROAD flow
flow:
	flow/run.sh

# column Monte Carlo, 100 samples at typical
mc: build
	@rm -rf build/mc; mkdir -p build/mc
	set -o pipefail; signoff sim tests/cases/mc.toml model_mc --corner typical --samples 0 --out build/mc/sim | tee build/mc/run.log
	@test -s build/mc/mc.csv && test -s build/mc/summary.txt
	@grep -q 'run twice: identical' build/mc/summary.txt && ! grep -q failed build/mc/mc.csv

# a VDDA step of 100 mV during the transfer, typical
psrr: build
	@rm -rf build/psrr; mkdir -p build/psrr
	set -o pipefail; signoff sim tests/cases/psrr.toml column_psrr --corner typical --samples 0 \
	  --out build/psrr/sim | tee build/psrr/run.log
	@grep -q 'psrr_step_db=' build/psrr/run.log

# the datasheet's timing diagrams, from the sequencer
timing:
	python3 doc/timing.py

# calibration with no noise: gain 8 +1 %, 5 mV; gain 1 -1 %, -4 mV
fpn-known:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o build/rtl/fpn_known.vvp -Pfpn_tb.G8=8.08 -Pfpn_tb.VOS8=0.005 \
	  -Pfpn_tb.G1=0.99 -Pfpn_tb.VOS1=-0.004 -Pfpn_tb.F=4 rtl/seq.sv model/column.sv model/fpn_tb.sv
	vvp -n build/rtl/fpn_known.vvp | tee build/rtl/fpn_known.log
	@awk '/^fpn_eval/ { n++; r = $$4 + 0; c = $$5 + 0; \
	  if (r < 0) r = -r; if (c < 0) c = -c; if (r < 5e-4 || c > 1e-9) bad++ } \
	  END { if (n != 10 || bad) { print "fpn-known: failed"; exit 1 } print "fpn-known: 10 rows corrected to 1 nV" }' build/rtl/fpn_known.log

# datasheet plots; matplotlib in a venv under build/
SPEC ?= build/signoff/sakavel/spec
MC ?= build/mc/mc.csv
plots: build/venv/bin/python
	build/venv/bin/python doc/plots.py $(SPEC) $(MC)
	$(PYTHON_EXE) doc/plot_layout.py ota caparray

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy

# crossings (R20), three runs at a time
XCORNERS := ss_cold_hi ff_hot_lo ss_rc_fast ff_rc_slow
XBENCHES := bias_start ls_delay cmp_az cmp_threshold sh_hold cds_settle ota_wrong ota_loop
crossings: build
	@rm -rf build/crossings; mkdir -p build/crossings
	@for c in $(XCORNERS); do for b in $(XBENCHES); do echo "$$c $$b"; done; done | \
	  xargs -P 3 -n 2 sh -c 'signoff sim tests/cases/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@cat build/crossings/*.log | grep -E '^row |rror' > build/crossings/summary.txt; cat build/crossings/summary.txt
	@! grep -qE 'missed|rror' build/crossings/summary.txt

# CPU of each bench at its own corners and samples, one job at a time,
# eight benches at once (the design notes' CPU table)
CPU_BENCHES = $(shell awk '/^\[\[bench\]\]/ { b = 1; next } b && /^name = / { gsub(/"/, "", $$3); print $$3; b = 0 }' signoff/sakavel.toml)
cpu: build
	@rm -rf build/cpu; mkdir -p build/cpu
	@for b in $(CPU_BENCHES); do echo $$b; done | xargs -P 8 -I{} sh -c \
	  '/usr/bin/time -f "{} %U %S %e" -o build/cpu/{}.time signoff sim -j 1 signoff/sakavel.toml {} \
	    --out build/cpu/{} > build/cpu/{}.log 2>&1; echo "{} exit $$?"'
	@cat build/cpu/*.time | grep -v "^Command" | sort -k2,2nr | awk '{ printf "%-14s %6.1f CPU-min %6.1f min wall\n", $$1, ($$2 + $$3) / 60, $$4 / 60; \
	  t += $$2 + $$3 } END { printf "benches        %6.1f CPU-min\n", t / 60 }' | tee build/cpu/table.txt

# RTL and model lint
lint:
	verilator --lint-only -Wall --top-module seq_cosim $(RTL)
	verilator --lint-only -Wall --timing model/column.sv

# sign-off: every configuration, then the open items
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
