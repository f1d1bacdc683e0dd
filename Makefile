# Provant LNA: make targets. Every simulation goes through the sign-off command, `signoff`.
#   make main                 the main job: the whole-circuit transient (bench function) at typical
#   make sim BENCH=nf CORNER=ss_hot   one bench at one corner, while designing
#   make tests                the Tcl measurement code's tests (ends with 'N passed, N failed')
#   make signoff              signoff run on every configuration in signoff/, then the pending list
#   make test                 setup, tests and signoff: what CI runs
CONFIG ?= signoff/lna.toml
BENCH ?= function
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup main sim tests signoff test pending

setup:
	bash scripts/setup.sh

main: setup
	signoff sim $(CONFIG) function --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tests:
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending: every figure not yet met and every part not built yet"
	@cat signoff/pending

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@$(MAKE) --no-print-directory pending

test: setup tests signoff
