PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml signoff/work_%.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/rivane.toml
CORNER ?= tt

.PHONY: deps all table table-update rtl stim gates logic test signoff tone tones sim offset-inl-full plots clean

all: table rtl stim gates layout

# DECODE TABLE
# A fresh table in build/ for the sign-off's rebuilt check; table-update rewrites the committed include.
table: | $(BUILD)/rtl
	$(PYTHON) tools/rivane_table.py --svh $(BUILD)/rtl/rivane_table.svh

table-update:
	$(PYTHON) tools/rivane_table.py --svh rtl/rivane_table.svh

$(BUILD)/rtl:
	mkdir -p $@

# DECODE FOR D_COSIM
rtl: $(BUILD)/rtl/rivane_decode.vvp

$(BUILD)/rtl/rivane_decode.vvp: rtl/rivane_decode.sv rtl/rivane_decode_cosim.sv rtl/rivane_table.svh | $(BUILD)/rtl
	iverilog -g2012 -I rtl -o $@ rtl/rivane_decode_cosim.sv rtl/rivane_decode.sv

# BENCH STIMULUS
stim: $(BUILD)/stim/tone.txt

$(BUILD)/stim/tone.txt: tools/stimulus.py
	$(PYTHON) tools/stimulus.py $(BUILD)/stim

# PYTHON PACKAGES
deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

test: deps all
	$(PYTHON) -m pytest -q tests

# MAIN JOB: the whole-macro tone bench at one corner, then at tt with VDDA 1.32 V over VDDD 1.2 V
# the tone rows' own `at` values come along: VDDA 1.32 V and 85 C, one thread each
tone: deps all
	signoff sim $(CONFIG) tone --corner $(CORNER) -j 3

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# RECORDED SWEEPS AND PLOTS
# The full sweep is a recorded run, not a sign-off row, so its bench lives in a scratch configuration.
offset-inl-full: all
	cp $(CONFIG) signoff/work_records.toml
	printf '\n[[bench]]\nname = "offset_inl_full"\ndeck = "benches/offset_inl_full.sp"\npost = "python3 tools/bench_post.py offset_inl_full"\n' >> signoff/work_records.toml
	signoff sim signoff/work_records.toml offset_inl_full --corner $(CORNER) --samples 0

# The tone at further increments up to 39 MHz, at tt with VDDA 1.2 and 1.32 V and at ss_cold, three runs at a
# time; every run, failures too, goes into doc/tones.md. Benches and configuration are generated in build/tones.
TONES_JOBS ?= 3

tones: deps all
	$(PYTHON) tools/tones.py --jobs $(TONES_JOBS)

plots:
	$(PYTHON) tools/plots.py $(BUILD)/signoff/rivane/spec --corner $(CORNER) --out doc

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)

# DECODE LOGIC BENCH
logic: $(BUILD)/rtl/decode_tb.vvp $(BUILD)/rtl/decode_vectors.hex
	vvp -n $(BUILD)/rtl/decode_tb.vvp +vectors=$(BUILD)/rtl/decode_vectors.hex

$(BUILD)/rtl/decode_vectors.hex: tools/rivane_table.py | $(BUILD)/rtl
	$(PYTHON) tools/rivane_table.py --vectors $@ > /dev/null

$(BUILD)/rtl/decode_tb.vvp: tb/rivane_decode_tb.sv rtl/rivane_decode.sv rtl/rivane_table.svh | $(BUILD)/rtl
	iverilog -g2012 -I rtl -o $@ tb/rivane_decode_tb.sv rtl/rivane_decode.sv

# DECODE AS KIT GATES
gates: $(BUILD)/rtl/rivane_decode_gates.spice

$(BUILD)/rtl/stdcell_typ.lib: | $(BUILD)/rtl
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

$(BUILD)/rtl/rivane_decode_gates.json: rtl/rivane_decode.sv rtl/rivane_table.svh tools/synth_decode.ys $(BUILD)/rtl/stdcell_typ.lib
	yosys -q -l $(BUILD)/rtl/synth.log tools/synth_decode.ys

$(BUILD)/rtl/rivane_decode_gates.spice: $(BUILD)/rtl/rivane_decode_gates.json tools/gates_spice.py
	$(PYTHON) tools/gates_spice.py $< $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# DECODE POWER
# The netlist's module is renamed in a copy so the bench can hold it beside the RTL. The kit's cell models
# compile only with -gspecify (their conditional edge paths stop a plain compile); all their delays are zero.
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
POWER := $(BUILD)/power

.PHONY: decode-power
decode-power: gates
	mkdir -p $(POWER)
	sed 's/^module rivane_decode(/module rivane_decode_gates(/' $(BUILD)/rtl/rivane_decode_gates.v > $(POWER)/rivane_decode_gates_sim.v
	grep -q '^module rivane_decode_gates(' $(POWER)/rivane_decode_gates_sim.v
	iverilog -g2012 -gspecify -I rtl -o $(POWER)/power_tb.vvp tb/rivane_decode_power_tb.sv rtl/rivane_decode.sv \
		$(POWER)/rivane_decode_gates_sim.v $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
		> $(POWER)/compile.log 2>&1 || { cat $(POWER)/compile.log; exit 1; }
	rm -f $(POWER)/tone.vcd
	vvp -n $(POWER)/power_tb.vvp +vcd=$(POWER)/tone.vcd
	grep -q '^#[1-9]' $(POWER)/tone.vcd || { echo "decode-power: empty dump $(POWER)/tone.vcd"; exit 1; }
	sta -no_splash -exit tools/decode_power.tcl > $(POWER)/sta.log 2>&1 || { cat $(POWER)/sta.log; exit 1; }
	cat $(POWER)/sta.log
	grep -Eq '^decode_power_mw = [0-9]+\.[0-9]+$$' $(POWER)/sta.log || { echo "decode-power: no figure in $(POWER)/sta.log"; exit 1; }

# DECODE THROUGH THE OPENROAD FLOW
.PHONY: flow
flow:
	flow/run.sh

# DRAWN UNIT ARRAY
# Magic draws the array from its site table; the GDS stays in build/ and signoff/rivane_unit_array.toml judges it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
layout: $(BUILD)/layout/rivane_unit_array.gds

$(BUILD)/layout/rivane_unit_array.gds: layout/rivane_unit_array.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rivane_unit_array.tcl > $(BUILD)/layout/magic.log 2>&1 || { cat $(BUILD)/layout/magic.log; exit 1; }
	test -s $@

layout-png: layout
	$(PYTHON_EXE) layout/gds_png.py $(BUILD)/layout/rivane_unit_array.gds doc/unit_array_layout.png
