# Provant LNA: make targets. Every simulation goes through the sign-off command, `signoff`.
#   make main                 the main job: the whole-circuit transient (bench function) at typical
#   make sim BENCH=nf CORNER=ss_hot   one bench at one corner, while designing
#   make layout               draws lna_core (layout/lna_core.py): build/gds/lna_core.gds and doc/layout.png
#   make tests                the Tcl measurement code's tests (ends with 'N passed, N failed')
#   make trim                 the trim search at every corner on the netlist under test: build/trim/table.csv
#                             and build/trim/codes.spice
#   make trim-save            copies those two files to trim/ (committed; [[rebuilt]] compares the codes)
#   make signoff              signoff run on every configuration in signoff/, then the pending list
#   make test                 setup, tests, trim and signoff: what CI runs
#   make datasheet            doc/datasheet.md and doc/ds_*.png from a signoff output folder (DS_RUN, default
#                             the sign-off run build/signoff/lna) and make trim's run (DS_TRIMRUN, default
#                             build/trim/run), and build/datasheet/s2p/*.s2p
#   make quick                the start-up search's full quick mode on transistors at tt (bench quick, an hour or
#                             more of one core): its record doc/quick_mode.md (tools/quick_record.tcl)
#   make sweep                the model over all 64 code pairs of both ranges at every corner and at supplies and
#                             temperatures between them, checked against the transistors (make trim's run and the
#                             model bench at the between points): build/sweep/ (tools/sweep.tcl), read by make datasheet
CONFIG ?= signoff/lna.toml
BENCH ?= function
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PYTHON_EXE ?= /opt/eda/bin/python3
# Parallel signoff jobs of make trim and make sweep: the cores this process may use (nproc follows taskset and
# the CPU affinity, so CI's two-core run gets 2; review D7). JOBS=N overrides it.
JOBS ?= $(shell nproc)

.PHONY: setup main sim tests layout trim trim-save signoff test pending datasheet quick

setup:
	bash scripts/setup.sh

main: setup layout
	signoff sim $(CONFIG) function --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tests:
	tclsh tests/all.tcl

# The drawn core: every block script is imported by layout/lna_core.py; the PNG is committed (doc/).
layout:
	$(PYTHON_EXE) layout/lna_core.py build/gds/lna_core.gds
	$(PYTHON_EXE) layout/png.py build/gds/lna_core.gds doc/layout.png 800

# The trim bench (tools/trim.tcl) once a corner, then the collector (tools/trim_table.tcl). build/trim is
# emptied first, so that a failed search leaves no stale codes for [[rebuilt]] to compare.
TRIM_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
trim:
	rm -rf build/trim
	signoff sim signoff/lna.toml trim --corner $(TRIM_CORNERS) --out build/trim/run -j $(JOBS)
	tclsh tools/trim_table.tcl build/trim/run build/trim

trim-save:
	cp build/trim/table.csv build/trim/codes.spice trim/

quick: layout
	rm -rf build/quick
	signoff sim signoff/lna.toml quick --corner tt --out build/quick
	tclsh tools/quick_record.tcl build/quick/spec/quick/tt/run.log doc/quick_mode.md $$(git rev-parse --short HEAD)

pending:
	@echo "== signoff/pending: every figure not yet met and every part not built yet"
	@cat signoff/pending

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@$(MAKE) --no-print-directory pending

test: setup tests layout trim signoff

# The datasheet (tools/datasheet.tcl): signoff's tables and the benches' tables of DS_RUN (merged and package
# among them), the drawn core's report build/signoff/lna_core/report.json, trim/table.csv, the trim bench's
# run DS_TRIMRUN (make trim's build/trim/run: each bank's effect; needed) and build/sweep/ when it exists.
DS_RUN ?= build/signoff/lna
DS_TRIMRUN ?= build/trim/run
datasheet:
	tclsh tools/datasheet.tcl $(DS_RUN) -trimrun $(DS_TRIMRUN)

# The model sweep (tools/sweep.tcl; records too long for CI): the model bench on the netlist under test at the five
# corners, then at between points (tt on a grid of 1.14-1.26 V and 0-55 C; ss_cold and ff_cold at 27 C), then the
# model over all 64 pairs of both ranges at each, checked against make trim's run (which must be there and of
# the same netlist) and against the transistors at the between points. Each signoff call runs $(JOBS) corners at a time.
.PHONY: sweep
sweep:
	@test -d build/trim/run/spec/trim || { echo "make sweep: no build/trim/run, the transistors' 64 pairs at each corner: run make trim first" >&2; exit 1; }
	rm -rf build/sweep
	signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/sweep/run -j $(JOBS)
	signoff sim signoff/lna.toml model --corner tt --at vdd=1.14,1.2,1.26 --at temp=0,27,55 --out build/sweep/at_tt -j $(JOBS)
	signoff sim signoff/lna.toml model --corner ss_cold,ff_cold --at temp=27 --out build/sweep/at_27c -j $(JOBS)
	tclsh tools/sweep.tcl build/sweep build/trim/run build/sweep/at_tt build/sweep/at_27c
