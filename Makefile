PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test typical signoff clean

test:
	$(PYTHON) -m pytest -q tests

typical:
	signoff sim signoff/unavar.toml sparam noise startup --corner tt --at vdd=1.2 --at temp=27 --samples 0 \
	  | tr ',:' '\n\n' | grep -E '^ *(s21_db|s12_db|s11_db|nf_db|pdc_mw|iref_ua)=' | sort -u

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
