PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells test pytest signoff doc clean

all: cells

cells:
	$(PYTHON) -m bellow.testcells --out $(BUILD)

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# Each configuration whole; OPEN passes here, FAIL and ERROR stop the run
signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Views and figure tables for doc/, after a whole signoff run
doc: all
	$(PYTHON) -m bellow.views tc_nmos tc_pmos tc_cmim tc_guard_ring tc_mos_array tc_diff_pair tc_mirror tc_mim_array
	$(PYTHON) -m bellow.views --size 900x1000 tc_rppd
	$(PYTHON) -m bellow.report

clean:
	rm -rf $(BUILD)
