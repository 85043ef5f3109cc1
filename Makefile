PYTHON ?= python3
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORE_GDS := build/layout/unavar_core.gds
XFMR_GDS := build/layout/unavar_xfmr.gds
EM_DIR := build/em
EM_PYTHON := $(EM_DIR)/venv/bin/python
EM_PACKAGES := gds2palace==0.9.2 palace-solver==0.18.1.post5 scikit-rf==2.3.0 gmsh==4.15.2
EM_SOLUTIONS := $(EM_DIR)/unavar_xfmr_in.s6p $(EM_DIR)/unavar_xfmr_mid.s6p $(EM_DIR)/unavar_xfmr_out.s6p $(EM_DIR)/kit_octagon_2nh.s1p
REGISTER_DIR := build/register
REGISTER_SP := $(REGISTER_DIR)/unavar_code_reg.sp
REGISTER_PORTS := clk rst_n load code_in0 code_in1 code_in2 code0 code1 code2

# the kit's PCells load from here, in KLayout's sg13g2 technology
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: wires test typical layout xfmr-layout xfmr-netlist xfmr-trims ground em layout-png register signoff trim crossings midscale swing rows model-params compression clean

test:
	$(PYTHON) -m pytest -q tests

typical:
	signoff sim signoff/unavar.toml sparam noise startup --corner tt --at vdd=1.2 --at temp=27 --samples 0 \
	  | tr ',:' '\n\n' | grep -E '^ *(s21_db|s12_db|s11_db|nf_db|pdc_mw|iref_ua)=' | sort -u

layout: $(CORE_GDS) $(XFMR_GDS)

$(CORE_GDS): layout/unavar_core.py
	mkdir -p $(dir $@)
	UNAVAR_CORE_GDS=$@ $(KLAYOUT) -zz -r layout/unavar_core.py

# the three transformers from the geometry in spice/unavar.sp, and a copy of each with the field solver's ports
xfmr-layout: $(XFMR_GDS)

$(XFMR_GDS): layout/unavar_xfmr.py spice/unavar.sp
	$(PYTHON) layout/unavar_xfmr.py $@ --em $(EM_DIR)/gds

# the transformers' extracted netlist for signoff, each cell's lumped model in plain numbers
xfmr-netlist:
	$(PYTHON) flow/em/solved_netlist.py spice/unavar_xfmr_solved.sp

# each transformer's trims, so that its lumped model meets its own field solution at 24.125 GHz
# (the committed table of make em)
xfmr-trims:
	$(PYTHON) flow/em/trims.py

# the ground returns' block of the amplifier's netlist, from the drawn spine and the field solutions' ring
ground:
	$(PYTHON) flow/em/ground.py

# field solutions of the three transformers and of the kit's octagon, four processes each, one at a time
# one to two hours and 5 to 9 GB a transformer, made again only when its drawing changed; not part of ci
em:
	$(MAKE) xfmr-layout
	$(MAKE) $(EM_SOLUTIONS)
	$(PYTHON) flow/em/figures.py $(EM_DIR) doc/xfmr_em.txt --commit "$$(git describe --always --dirty)" \
	  --fixture tests/fixtures/kit_em_octagon_2nh --rst doc/xfmr_em_table.rst
	$(MAKE) xfmr-trims
	$(PYTHON) flow/em/figures.py $(EM_DIR) doc/xfmr_em.txt --commit "$$(git describe --always --dirty)" \
	  --fixture tests/fixtures/kit_em_octagon_2nh --rst doc/xfmr_em_table.rst
	$(PYTHON) flow/em/plots.py $(EM_DIR) doc/img

$(EM_DIR)/%.s6p: $(EM_DIR)/gds/%.gds flow/em/solve.py $(EM_DIR)/venv/.installed
	$(EM_PYTHON) flow/em/solve.py $(EM_DIR)/gds/$*.gds $@ --ports $(EM_DIR)/gds/$*.ports

$(EM_DIR)/kit_octagon_2nh.s1p: $(EM_DIR)/gds/kit_octagon_2nh.gds flow/em/solve.py $(EM_DIR)/venv/.installed
	$(EM_PYTHON) flow/em/solve.py $(EM_DIR)/gds/kit_octagon_2nh.gds $@

$(EM_DIR)/venv/.installed:
	rm -rf $(EM_DIR)/venv
	python3 -m venv $(EM_DIR)/venv
	$(EM_DIR)/venv/bin/pip install --quiet $(EM_PACKAGES)
	touch $@

layout-png: doc/img/unavar_core_layout.png doc/img/unavar_rf_layout.png

# the transformers around the core, for the picture only
doc/img/unavar_rf_layout.png: $(CORE_GDS) layout/unavar_xfmr.py spice/unavar.sp layout/core_png.py
	$(PYTHON) layout/unavar_xfmr.py $(XFMR_GDS) --em $(EM_DIR)/gds --beside $(CORE_GDS) build/layout/unavar_rf.gds
	UNAVAR_CORE_GDS=build/layout/unavar_rf.gds UNAVAR_CORE_PNG=$@ $(KLAYOUT) -zz -r layout/core_png.py

doc/img/unavar_core_layout.png: $(CORE_GDS) layout/core_png.py
	UNAVAR_CORE_GDS=$(CORE_GDS) UNAVAR_CORE_PNG=$@ $(KLAYOUT) -zz -r layout/core_png.py

# the noise bench's wire loads on the core's schematic, from the drawn core's extraction
wires: $(CORE_GDS)
	signoff extract signoff/unavar_core.toml unavar_core
	$(PYTHON) benches/core_wires.py

# the code register in transistors, from its synthesised gates
# the routed netlist adds only clock-tree and port buffers, and takes the whole flow
register: $(REGISTER_SP)

$(REGISTER_SP): rtl/unavar_code_reg.sv flow/config.mk flow/unavar_code_reg.sdc flow/run_flow.sh flow/gates_to_spice.py
	rm -rf $(REGISTER_DIR)/synth && mkdir -p $(REGISTER_DIR)
	flow/run_flow.sh $(REGISTER_DIR)/synth synth > $(REGISTER_DIR)/synth.log 2>&1 || { tail -30 $(REGISTER_DIR)/synth.log; exit 1; }
	$(PYTHON) flow/gates_to_spice.py $(REGISTER_DIR)/synth/results/ihp-sg13g2/unavar_code_reg/base/1_2_yosys.v $@ \
	  --ports "$(REGISTER_PORTS)"

signoff: layout register
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# trim search at every process corner, then the code table from its choices
# signoff sim fails while the table differs from the search, and the table step fails unless every corner chose
trim:
	-signoff sim signoff/unavar.toml trim --corner tt,ss_cold,ff_hot --samples 0 --out build/trim
	$(PYTHON) benches/trim.py table build/trim > build/code_table.sp
	mv build/code_table.sp spice/code_table.sp

# each block's shortest bench at the corners beyond sign-off's
crossings:
	mkdir -p build
	signoff sim benches/crossings.toml bias startup control bracket sparam \
	  --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 --out build/crossings | tee build/crossings.txt

# the datasheet's table of every row at every process corner, from the last make signoff
rows:
	$(PYTHON) doc/rows.py build/signoff/unavar > build/rows_table.rst
	mv build/rows_table.rst doc/rows_table.rst

# the p1db bench at the slow and fast corners as well, for the drain swing at the input p1db
swing: layout register
	mkdir -p build
	signoff sim signoff/unavar.toml p1db --corner tt,ss_cold,ff_hot --samples 0 --out build/swing | tee build/swing.txt

# the table code against the fixed mid-scale code 4, sparam and noise at every corner and grid point
midscale: layout
	signoff sim signoff/unavar.toml sparam noise --corner tt,ss_cold,ff_hot --samples 0 --out build/midscale/table
	signoff sim benches/midscale.toml sparam noise --corner tt,ss_cold,ff_hot --samples 0 --out build/midscale/mid
	$(PYTHON) doc/midscale.py build/midscale/table build/midscale/mid > build/midscale/table.rst
	mv build/midscale/table.rst doc/midscale_table.rst

# the model's parameters at each process corner, from the model bench, into model/params
# signoff sim fails while the committed files differ from the fit (row model_shipped_agreement), so the copy
# goes on where the bench printed its last figure and stops where the bench itself failed
model-params:
	rm -rf build/model-params
	-signoff sim signoff/unavar.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/model-params
	mkdir -p model/params
	@set -e; for corner in tt ss_cold ff_hot; do \
	  log=build/model-params/spec/model/$$corner/command.log; \
	  grep -q '^wall_s = ' $$log || { echo "the model bench did not finish at $$corner, see $$log" >&2; exit 1; }; \
	  source=build/model-params/spec/model/$$corner/unavar_params.txt; \
	  test -s $$source || { echo "no $$source" >&2; exit 1; }; \
	  { echo "# copied by make model-params from $$source, do not edit"; cat $$source; } \
	    > model/params/unavar_params_$$corner.txt; \
	  echo "model/params/unavar_params_$$corner.txt"; \
	done

# compression at every code and every supply and temperature point at typical, 72 transients
MODEL_JOBS ?= 8
compression:
	mkdir -p build
	MODEL_JOBS=$(MODEL_JOBS) signoff sim benches/compression.toml compression --corner tt --samples 0 \
	  --out build/compression > build/compression.txt 2>&1; status=$$?; cat build/compression.txt; exit $$status

clean:
	rm -rf build
