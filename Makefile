CONFIGS := $(wildcard signoff/*.toml)
TOPS := $(filter-out %.limits.toml,$(CONFIGS))
TESTS := $(wildcard tests/test_*.py)

.PHONY: all regulate build test corners clean

all: regulate

# whole regulator at typical, with its table of results
regulate:
	signoff sim signoff/zinlo.toml regulate --corner tt

# The circuits are hand-written SPICE, so building them means reading every
# configuration and the netlists it names.
build:
	@for config in $(TOPS); do signoff validate $$config || exit 1; done

test: build
	@for config in $(TOPS); do signoff run $$config || exit 1; done
ifneq ($(TESTS),)
	python3 -m pytest -q tests
else
	@echo "no Python measurement code yet, so no pytest run"
endif

# each bench at every corner, one at a time
corners:
	@for bench in load_step loop_fast loop_lp dropout psr static_error regulate startup noise bias; do \
	  for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    signoff sim signoff/zinlo.toml $$bench --corner $$corner --out build/corners/$$bench.$$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
