# Twilog build and runs

NODESET_RUN := build/signoff/twilog-nodeset.sim
SETTLE := $(NODESET_RUN)/spec/settle
OVERLOAD := $(NODESET_RUN)/spec/settle_overload

.PHONY: all setup ctrl layout extracted nodeset model model_temperature model_sweep test signoff chain law curves blocks crossings mismatch flat_process clean

all: ctrl

# synthesise the control logic to the kit's standard cells
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv rtl/ctrl.ys tools/ctrl_spice.py tools/build_ctrl.sh
	sh tools/build_ctrl.sh

# drawn blocks, one KLayout script each beside the shared row module
DRAWN := $(filter-out rows,$(basename $(notdir $(wildcard layout/*.py))))
# blocks whose extraction needs the project's repair of its npn13G2 devices
NPN_BLOCKS := logcore bias
# Each KLayout run gets its own temporary folder, because the kit's PCell library writes its preprocessed
# modules there under fixed names and deletes them, so two runs at once can delete each other's files.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$(mktemp -d) klayout -zz -r

# draw every block from the kit's PCells (make layout-NAME draws one)
layout: $(DRAWN:%=layout-%)

layout-%:
	$(KLAYOUT) layout/$*.py

# extract every drawn block for simulation (make extracted-NAME extracts one)
# The extraction writes each npn13G2 with its Nx alone, so selft=0 is added as in the schematic, because the
# kit's self-heating stalls runs at zero current. The shorted npn dummies are dropped, as LVS drops them,
# because with every terminal on vss they stop the operating point at the fast corner.
extracted: $(DRAWN:%=extracted-%)

extracted-%: layout-%
	signoff extract tools/extract.toml $*
	$(if $(filter $*,$(NPN_BLOCKS)),python3 tools/extracted_npn.py $* build/extracted/$*.spice build/layout/$*_extracted.spice)

# power the circuit up at each corner and seed the operating-point guesses
nodeset: ctrl
	signoff sim tools/nodeset.toml settle settle_overload --out $(NODESET_RUN)
	python3 tools/nodeset.py $(SETTLE)/slow/settle.raw $(SETTLE)/tt/settle.raw $(SETTLE)/fast/settle.raw benches \
		$(OVERLOAD)/slow/settle_overload.raw $(OVERLOAD)/tt/settle_overload.raw $(OVERLOAD)/fast/settle_overload.raw

# compile the Verilog-A model
model: build/model/twilog.osdi

build/model/twilog.osdi: model/twilog.va
	mkdir -p build/model
	openvaf model/twilog.va -o build/model/twilog.osdi

# the model over temperature and trim, parameters taken at tt, with the chain at 0, 27 and 70 C
model_temperature: setup ctrl extracted model
	signoff sim tools/model_records.toml model_temperature --corner tt --out build/model/run_temperature -j 1

# the model from 1 nA to 100 uA at tt, with the chain at the same points
model_sweep: setup ctrl extracted model
	signoff sim tools/model_records.toml model_sweep --corner tt --out build/model/run_sweep -j 1

# Python packages
setup:
	python3 -m pip install -q -r requirements.txt

# measurement tests, some of which read the drawn blocks
test: setup layout
	python3 -m pytest -q

# the whole sign-off of every configuration, the drawn blocks extracted
signoff: ctrl extracted
	signoff run signoff/twilog.toml
	for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done

# the main job: the whole chain at typical, with its plot
chain: setup ctrl extracted
	signoff sim signoff/twilog.toml chain --corner tt
	python3 tools/plot.py chain build/signoff/twilog.sim.chain/spec/chain/tt/chain.txt doc/chain_tt.png

# the law at typical, with its plot
law: setup ctrl extracted
	signoff sim signoff/twilog.toml law --corner tt
	python3 tools/plot.py law build/signoff/twilog.sim.law/spec/law/tt doc/law_tt.png

# the datasheet's curves and tables from the last whole sign-off run, and the model's law over temperature
RUN ?= the last sign-off run in build/signoff
curves: setup
	python3 tools/curves.py signoff build/signoff/twilog/spec doc
	python3 tools/curves.py temperature build/model/model_law.csv doc/law_temperature.png
	for block in $(DRAWN); do $(KLAYOUT) tools/layout_png.py -rd gds=build/layout/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; done
	python3 tools/datasheet.py build/signoff/twilog/spec/values.csv $(DRAWN:%=build/signoff/%/spec/values.csv) --run "$(RUN)"

# the block testbenches, at every corner
blocks:
	signoff sim tools/blocks.toml opamp_open
	signoff sim tools/blocks.toml opamp_follower
	signoff sim tools/blocks.toml bias_dc
	signoff sim tools/blocks.toml bias_trim
	signoff sim tools/blocks.toml bias_startup
	signoff sim tools/blocks.toml testdac_dc
	signoff sim tools/blocks.toml lvlshift_tran

# the block, loop and law testbenches at the corner crossings, one run at a time, outside CI
crossings: setup ctrl
	python3 tools/crossings.py

# the law and the output buffer over 24 mismatch samples at typical, and the trim range they need
mismatch: setup ctrl
	python3 tools/mismatch.py

# the flat mode over 24 seeded lots of the kit's statistical resistor model at typical, each trimmed as on the prober
flat_process: setup ctrl extracted
	python3 tools/flat_process.py

clean:
	rm -rf build
