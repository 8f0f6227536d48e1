# dac8: every build and bench of the project goes through here.
# Benches run through `signoff sim` (models and corners from signoff/dac8.toml).
CONFIG  := signoff/dac8.toml
CORNER  ?= tt
VDD     ?=
TEMP    ?=
JOBS    ?= 2
SEEDS   ?= 40
SAMPLES ?= 0
CROSSINGS := ss_cold_rlow,ff_hot_lowv,ff_hot_rhigh,sf_cold,fs_hot,ff_cold_hiv
BENCHES ?= ref_start ref_opamp ref_tc array_dc subdac calnode cmp_offset cmp_noise cmp_timing drv_timing settle drift
PYTHON  ?= python3
AT      := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all tables netlists cosim startup inl settle drift power logic test signoff pending mc layout pex model-check crossings clean

all: netlists test

tables:                       ## gm/ID tables, and the latch row's and comparator's delay tables, under build/tables
	$(PYTHON) tools/tables.py
	TABLE_JOBS=$(JOBS) $(PYTHON) tools/delay_tables.py

netlists:                     ## the generated netlists (array, analog top)
	$(PYTHON) tools/gen_netlists.py

cosim: build/cosim/dac8_cosim.so   ## the logic as a d_cosim library, through Verilator

build/cosim/dac8_cosim.so: rtl/dac8_logic.sv rtl/dac8_clkgate.sv rtl/dac8_cosim.sv
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(abspath rtl/dac8_logic.sv) $(abspath rtl/dac8_clkgate.sv) $(abspath rtl/dac8_cosim.sv) && mv .so dac8_cosim.so

startup:                      ## the power-up transient: make startup CORNER=tt VDD=1.8 TEMP=27 [SAMPLES=5]
	signoff sim $(CONFIG) startup --corner $(CORNER) $(AT) --samples $(SAMPLES) -j $(JOBS) --out build/work/startup-$(CORNER)

inl: startup                  ## INL and DNL before and after calibration (printed by the startup bench)

settle:
	signoff sim $(CONFIG) settle --corner $(CORNER) -j $(JOBS) --out build/work/settle-$(CORNER)

drift:
	signoff sim $(CONFIG) drift --corner $(CORNER) -j $(JOBS) --out build/work/drift-$(CORNER)

power:                        ## the supply current of each block after calibration, at tt
	signoff sim $(CONFIG) power_split --corner tt -j 1 --out build/work/power_split

logic:                        ## the logic's bench on the RTL, then the Yosys and OpenROAD flow with the bench on its netlist
	signoff sim $(CONFIG) logic_sim logic_flow -j 2 --out build/work/logic-benches

test:                         ## the Python extractor and ordering reference
	$(PYTHON) -m pytest -q tests

signoff:                      ## the whole sign-off run; its last line is the verdict
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

mc:                           ## fixed-seed mismatch at ss_cold: make mc SEEDS=40 (model + RTL on each sample)
	signoff sim $(CONFIG) mc --corner ss_cold --samples $(SEEDS) -j $(JOBS) --out build/work/mc-ss_cold

layout:                       ## draw the array and the loads (build/gds), then their DRC and LVS
	$(PYTHON) layout/array.py
	$(PYTHON) layout/loads.py
	signoff run signoff/array.toml --only drc,lvs
	signoff run signoff/loads.toml --only drc,lvs

pex:                          ## the C-only extraction of the drawn blocks: build/extracted/
	signoff extract signoff/array.toml dac8_array
	signoff extract signoff/loads.toml dac8_loads

model-check:                  ## the model against dac8ref, then against one startup run: make model-check [RUN=folder] (default: the newest run under build/)
	$(PYTHON) tools/model_check.py --reference
	$(PYTHON) tools/model_check.py $(if $(RUN),$(RUN),--newest build)

crossings:                    ## the block benches at the six crossings, outside CI: make crossings [BENCHES="cmp_noise cmp_timing"]
	signoff sim signoff/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/work/crossings

clean:
	rm -rf build
