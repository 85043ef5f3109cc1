PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test typical signoff trim crossings clean

test:
	$(PYTHON) -m pytest -q tests

typical:
	signoff sim signoff/unavar.toml sparam noise startup --corner tt --at vdd=1.2 --at temp=27 --samples 0 \
	  | tr ',:' '\n\n' | grep -E '^ *(s21_db|s12_db|s11_db|nf_db|pdc_mw|iref_ua)=' | sort -u

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# trim search at every process corner, then the code table from its choices
trim:
	signoff sim signoff/unavar.toml trim --corner tt,ss_cold,ff_hot --samples 0 --out build/trim
	$(PYTHON) benches/trim.py table build/trim > build/code_table.sp
	mv build/code_table.sp spice/code_table.sp

# each block's shortest bench at the corners beyond sign-off's
crossings:
	mkdir -p build
	signoff sim benches/crossings.toml bias startup control bracket sparam \
	  --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 --out build/crossings | tee build/crossings.txt

clean:
	rm -rf build
