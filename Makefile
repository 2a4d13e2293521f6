# ============================================================================
# Makefile    HOLIS build, characterization and checks
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := transfer ac step noise offset range loop buffer_loop power bias core_open feedback_switch
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all characterize test check clean

all: characterize

# ----------------------------------------------------------------------------
# Typical-corner characterization
# ----------------------------------------------------------------------------
characterize:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/holis.toml $$bench --corner $(CORNER) | grep -v '^Not a sign-off' || exit 1; \
	done

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
