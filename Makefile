# muslin-clock make targets

PYTHON  ?= python3
CONFIG  := signoff/pll.toml
CORNERS := tt slow fast

.PHONY: setup lock test layout layout-plot flow flow-plot signoff loop-whole wake params drift corners lockwin-mc swaps clean

# Install the Python packages the benches, model, plots and tests import.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the loop bench at tt as CI does (two-run form), then draw its settling run.
lock: setup layout
	signoff sim $(CONFIG) loop --corner tt --out build/lock
	$(PYTHON) benches/plot_lock.py build/lock/spec/loop/tt build/lock/lock_tt.png

# Run the known-answer tests of the measurement code and the model.
test: setup
	$(PYTHON) -m pytest -q tests

# Draw the ring from the kit's device generators into build/layout/ring.gds.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/layout/ring.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ring.tcl </dev/null
	test -s build/layout/ring.gds
	rm -f build/layout/ring.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ring_ext.tcl </dev/null
	test -s build/layout/ring.spice

# Draw doc/plots/ring_layout.png from the built GDS with KLayout's Python.
PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot_ring.py build/layout/ring.gds doc/plots/ring_layout.png

# Take the logic through ORFS on sky130hd and time it at slow and fast, as the flow bench does.
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/flowrun

# Draw doc/plots/logic_layout.png from the flow's GDS with KLayout's Python.
flow-plot: flow
	$(PYTHON_EXE) flow/plot_logic.py build/flow/results/sky130hd/pll_ctrl/base/6_final.gds doc/plots/logic_layout.png

# Run the whole sign-off, as CI does.
signoff: setup layout
	signoff run -j 6 $(CONFIG)
	signoff run -j 6 signoff/ring.toml

# Run a bench at every corner side by side: $(call at_corners,BENCH,FOLDER under build)
define at_corners
	mkdir -p build
	for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $(1) --corner $$c --out build/$(2)/$$c \
	    > build/$(2).$$c.txt 2>&1 & \
	done; wait; \
	for c in $(CORNERS); do echo "== $$c"; grep -E "^[a-z_]+ = |row |FAIL|error" build/$(2).$$c.txt; done
	$(PYTHON) benches/run_minutes.py build/$(2)
endef

# Run the whole transistor loop at every corner (outside CI; results in doc/runs.md).
loop-whole: setup layout
	$(call at_corners,loop_whole,whole)
	$(PYTHON) benches/plot_lock.py build/whole/tt/spec/loop_whole/tt doc/plots/lock_tt.png

# Run standby and wake on the whole transistor PLL with the logic acting, at every corner (outside CI).
wake: setup layout
	$(call at_corners,wake,wake)
	$(PYTHON) benches/plot_wake.py build/wake/tt/spec/wake/tt doc/plots/wake_tt.png

# Regenerate the logic bench's parameter files from the model bench at each corner.
params: setup layout
	$(PYTHON) tests/cases/make_params.py

# Run the model's drift run (design review R6, R24): every N, supply and temperature both ways.
drift: setup
	bash benches/drift.sh

# Run each block's bench at the crossings (outside CI; results in doc/runs.md).
corners: setup layout
	bash benches/crossings.sh

# Run the lock window under mismatch (outside CI; results in doc/runs.md).
lockwin-mc: setup
	bash benches/lockwin_mc.sh

# Close the loop on behavioural stand-ins, then swap each block for its transistors.
swaps: setup layout
	bash benches/swaps.sh

clean:
	rm -rf build
