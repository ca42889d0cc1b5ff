# Twilog build and runs

SETTLE := build/signoff/twilog-nodeset.sim.settle/spec/settle

.PHONY: all setup ctrl nodeset test signoff chain law blocks clean

all: ctrl

# synthesise the control logic to the kit's standard cells
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv rtl/ctrl.ys tools/ctrl_spice.py tools/build_ctrl.sh
	sh tools/build_ctrl.sh

# power the circuit up at each corner and seed the operating-point guesses
nodeset: ctrl
	signoff sim tools/nodeset.toml settle
	python3 tools/nodeset.py $(SETTLE)/slow/settle.raw $(SETTLE)/tt/settle.raw $(SETTLE)/fast/settle.raw benches

# Python packages
setup:
	python3 -m pip install -q -r requirements.txt

# measurement tests
test: setup
	python3 -m pytest -q

# the whole sign-off of the schematic
signoff: ctrl
	signoff run signoff/twilog.toml

# the main job: the whole chain at typical, with its plot
chain: setup ctrl
	signoff sim signoff/twilog.toml chain --corner tt
	python3 tools/plot.py chain build/signoff/twilog.sim.chain/spec/chain/tt/chain.txt doc/chain_tt.png

# the law at typical, with its plot
law: setup ctrl
	signoff sim signoff/twilog.toml law --corner tt
	python3 tools/plot.py law build/signoff/twilog.sim.law/spec/law/tt doc/law_tt.png

# the block testbenches, at every corner
blocks:
	signoff sim tools/blocks.toml opamp_open
	signoff sim tools/blocks.toml opamp_follower
	signoff sim tools/blocks.toml bias_dc
	signoff sim tools/blocks.toml bias_trim
	signoff sim tools/blocks.toml bias_startup
	signoff sim tools/blocks.toml testdac_dc
	signoff sim tools/blocks.toml lvlshift_tran

clean:
	rm -rf build
