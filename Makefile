PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml signoff/work_%.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/rivane.toml
CORNER ?= tt

.PHONY: deps all table table-update rtl stim gates logic test signoff tone tones sim offset-inl-full plots clean pd-bare-op tone-delays crossings offset-inl-yield model model-ideal datasheet gate-rail gate-rail-ac

all: table rtl stim gates layout layout-pex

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
# tone_ftw200.txt: the agree_39m bench's tone at 39.06 MHz
stim: $(BUILD)/stim/tone.txt $(BUILD)/stim/tone_ftw200.txt

$(BUILD)/stim/tone.txt: tools/stimulus.py
	$(PYTHON) tools/stimulus.py $(BUILD)/stim

$(BUILD)/stim/tone_ftw200.txt: tools/stimulus.py
	$(PYTHON) tools/stimulus.py $(BUILD)/stim --ftw 200

# PYTHON PACKAGES
deps:
	$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest matplotlib

test: deps all
	$(PYTHON) -m pytest -q tests

# MAIN JOB: the whole-macro tone bench at one corner, then at tt with VDDA 1.32 V over VDDD 1.2 V
# the tone rows' own `at` values come along: VDDA 1.32 V and 85 C, one thread each
tone: deps all
	signoff sim $(CONFIG) tone --corner $(CORNER) -j 3

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# REAL-NUMBER MODEL
# model: its characterisation at CORNER without mismatch (block simulations, tools/model_char.py), then every tone
# from increment 1 to 204; model-ideal: the same sweep on ideal parameters, the table's own spectrum.
model: deps all
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

model-ideal: deps
	mkdir -p $(BUILD)/model
	$(PYTHON) tools/model_run.py --ideal $(BUILD)/model/ideal.params
	$(PYTHON) tools/model_run.py $(BUILD)/model/ideal.params --increments 1-204 --out $(BUILD)/model/ideal

# RECORDED SWEEPS AND PLOTS
# The tone at further increments up to 39 MHz, at tt with VDDA 1.2 and 1.32 V and at ss_cold, three runs at a
# time; every run, failures too, goes into doc/tones.md. Benches and configuration are generated in build/tones.
TONES_JOBS ?= 3

tones: deps all
	$(PYTHON) tools/tones.py --jobs $(TONES_JOBS)

# RECORDED RUNS OF THE REVIEW'S TESTS
# Each runs once outside CI through its own scratch configuration, beside the plain run it is judged against
# (the sequenced pd, the plain tone), and writes its section of doc/records.md; the recorder fails the target
# when either signoff run failed or a figure is missing.
# pd-bare-op: the pd deck started from the bare operating point, at the pd row's corner.
# tone-delays: the tone with a fixed-seed random 0 to 300 ps delay on each decode output, at tt.
# offset-inl-full: every offset code in turn at tt without mismatch, beside offset_inl without mismatch; about
# 2.5 hours on one thread.
# offset-inl-yield: the offset DAC's INL at tt over 200 fixed-seed samples from the DC of the array and cells
# (offset_yield, seconds a sample), YIELD_JOBS at a time; yield and worst margin from each sample's log.
RECORDS := $(BUILD)/work_records
YIELD_JOBS ?= 2

offset-inl-yield: deps all
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) offset_yield --corner tt --samples 200 -j $(YIELD_JOBS) --out $(RECORDS)/offset_inl_yield > $(RECORDS)/offset_inl_yield.log 2>&1; \
	status=$$?; $(PYTHON) tools/records.py yield $(RECORDS)/offset_inl_yield doc/records.md --samples 200 && exit $$status

offset-inl-full: deps all
	mkdir -p $(BUILD)/cfg $(RECORDS)
	cp $(CONFIG) $(BUILD)/cfg/work_records_full.toml
	printf '\n[[bench]]\nname = "offset_inl_full"\ndeck = "benches/offset_inl_full.sp"\npost = "python3 tools/bench_post.py offset_inl_full"\nminutes = 400\n' >> $(BUILD)/cfg/work_records_full.toml
	{ signoff sim $(CONFIG) offset_inl --corner tt --samples 0 -j 1 --out $(RECORDS)/offset_inl_states; echo "signoff exit status $$?"; } > $(RECORDS)/offset_inl_states.log 2>&1 & \
	{ signoff sim $(BUILD)/cfg/work_records_full.toml offset_inl_full --corner tt --samples 0 -j 1 --out $(RECORDS)/offset_inl_full; echo "signoff exit status $$?"; } > $(RECORDS)/offset_inl_full.log 2>&1; \
	wait
	$(PYTHON) tools/records.py record offset_inl_full $(RECORDS)/offset_inl_full.log doc/records.md $(RECORDS)/offset_inl_states.log

pd-bare-op: deps all
	mkdir -p $(BUILD)/cfg $(RECORDS)
	cp $(CONFIG) $(BUILD)/cfg/work_records_pd.toml
	printf '\n[[bench]]\nname = "pd_bare_op"\ndeck = "benches/pd_bare_op.sp"\npost = "python3 tools/bench_post.py pd"\nminutes = 60\n' >> $(BUILD)/cfg/work_records_pd.toml
	{ signoff sim $(CONFIG) pd --corner ff_hot --at vddd=1.32 -j 1 --out $(RECORDS)/pd_plain; echo "signoff exit status $$?"; } > $(RECORDS)/pd_plain.log 2>&1 & \
	{ signoff sim $(BUILD)/cfg/work_records_pd.toml pd_bare_op --corner ff_hot -j 1 --out $(RECORDS)/pd_bare_op; echo "signoff exit status $$?"; } > $(RECORDS)/pd_bare_op.log 2>&1; \
	wait
	$(PYTHON) tools/records.py record pd_bare_op $(RECORDS)/pd_bare_op.log doc/records.md $(RECORDS)/pd_plain.log

tone-delays: deps all
	mkdir -p $(BUILD)/cfg $(RECORDS)
	$(PYTHON) tools/records.py deck benches/tone_delays.sp
	cp $(CONFIG) $(BUILD)/cfg/work_records_tone.toml
	printf '\n[[bench]]\nname = "tone_delays"\ndeck = "benches/tone_delays.sp"\npost = "python3 tools/bench_post.py tone"\nminutes = 90\n' >> $(BUILD)/cfg/work_records_tone.toml
	{ signoff sim $(CONFIG) tone --corner tt --at vdd=1.2 --at temp=27 -j 1 --out $(RECORDS)/tone_plain; echo "signoff exit status $$?"; } > $(RECORDS)/tone_plain.log 2>&1 & \
	{ signoff sim $(BUILD)/cfg/work_records_tone.toml tone_delays --corner tt -j 1 --out $(RECORDS)/tone_delays; echo "signoff exit status $$?"; } > $(RECORDS)/tone_delays.log 2>&1; \
	wait
	$(PYTHON) tools/records.py record tone_delays $(RECORDS)/tone_delays.log doc/records.md $(RECORDS)/tone_plain.log

# GATE-HIGH RAIL: the block that is to supply the drivers' output stages (not in rivane_top yet), on its own bench
# with the bias, the unit array and 39 cells whose switch gates sit on its output, through a configuration that
# lists it; gate-rail-ac: the loop's gain through the rail's sense input (benches/gate_rail_ac.sp), crossing and phase margin at
# the drivers' load of 0 and 300 uA, from the same configuration; where the gain stays under 0 dB (the pass fully on)
# the deck prints no crossing. Each bench's figures are checked by tools/gate_rail_post.py.
GATE_RAIL_CFG := $(BUILD)/cfg/work_gate_rail.toml
GATE_RAIL_ENTRIES := '\n[[cell]]\nname = "rivane_gate_rail"\nschematic = "spice/rivane_gate_rail.spice"\n\n[[bench]]\nname = "gate_rail"\ndeck = "benches/gate_rail.sp"\npost = "python3 tools/gate_rail_post.py gate_rail"\nminutes = 60\n\n[[bench]]\nname = "gate_rail_ac"\ndeck = "benches/gate_rail_ac.sp"\npost = "python3 tools/gate_rail_post.py gate_rail_ac"\nminutes = 30\n'

gate-rail: deps all
	mkdir -p $(BUILD)/cfg
	cp $(CONFIG) $(GATE_RAIL_CFG)
	printf $(GATE_RAIL_ENTRIES) >> $(GATE_RAIL_CFG)
	signoff sim $(GATE_RAIL_CFG) gate_rail --corner $(CORNER)

gate-rail-ac: deps all
	mkdir -p $(BUILD)/cfg
	cp $(CONFIG) $(GATE_RAIL_CFG)
	printf $(GATE_RAIL_ENTRIES) >> $(GATE_RAIL_CFG)
	signoff sim $(GATE_RAIL_CFG) gate_rail_ac --corner $(CORNER)

# Each block bench once at each crossing of the architecture, two runs at a time with one thread each; every
# case, failures too, goes into doc/crossings.md. The runs are in build/work_crossings/runs.
crossings: deps all
	$(PYTHON) tools/crossings.py --jobs 2

plots:
	$(PYTHON) tools/plots.py $(BUILD)/signoff/rivane/spec --corner $(CORNER) --out doc

# The datasheet's electrical table and curves from a sign-off run (RUN_NAME says which run, in the docs' words)
RUN_NAME ?= sign-off run in $(BUILD)/signoff/rivane
datasheet: plots
	$(PYTHON) tools/datasheet.py $(BUILD)/signoff/rivane --run "$(RUN_NAME)"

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
# layout-pex builds the netlist that the macro's benches simulate for it (tools/array_pex.py): the schematic's
# devices on the VSS mesh as drawn, with Magic's capacitance extraction of the GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC_EXTRACT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech

.PHONY: layout layout-png layout-pex
layout: $(BUILD)/layout/rivane_unit_array.gds
layout-pex: $(BUILD)/layout/rivane_unit_array_pex.spice

$(BUILD)/layout/rivane_unit_array.gds: layout/rivane_unit_array.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rivane_unit_array.tcl > $(BUILD)/layout/magic.log 2>&1 || { cat $(BUILD)/layout/magic.log; exit 1; }
	test -s $@
	test -s $(BUILD)/layout/rivane_unit_array_vss.txt

$(BUILD)/layout/pex/rivane_unit_array_c.spice: $(BUILD)/layout/rivane_unit_array.gds layout/rivane_unit_array_pex.tcl
	rm -rf $(BUILD)/layout/pex
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rivane_unit_array_pex.tcl > $(BUILD)/layout/pex.log 2>&1 || { cat $(BUILD)/layout/pex.log; exit 1; }
	test -s $@

$(BUILD)/layout/rivane_unit_array_pex.spice: $(BUILD)/layout/pex/rivane_unit_array_c.spice tools/array_pex.py spice/rivane_unit_array.spice
	$(PYTHON) tools/array_pex.py spice/rivane_unit_array.spice $(BUILD)/layout/rivane_unit_array_vss.txt $(MAGIC_EXTRACT) $< $@

layout-png: layout
	$(PYTHON_EXE) layout/gds_png.py $(BUILD)/layout/rivane_unit_array.gds doc/unit_array_layout.png
