PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test typical signoff clean

test:
	$(PYTHON) -m pytest -q tests

typical:
	signoff sim signoff/unavar.toml sparam --corner tt | grep -E '^sparam|s21_db|s12_db|s11_db|iref_ua'
	signoff sim signoff/unavar.toml noise --corner tt | grep -E 'nf_db'
	signoff sim signoff/unavar.toml startup --corner tt | grep -E 'pdc_mw|iref_ua'

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
