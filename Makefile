# muslin-clock: set-up, the main job, the tests and the longer sweeps.
# `signoff` (installed on the machine, `signoff help`) is the project's sign-off: only a last line
# SIGNOFF PASS is signed off.

PYTHON  ?= python3
CONFIG  := signoff/pll.toml
LOOPRUN := build/signoff/pll.sim.loop/spec/loop/tt

.PHONY: setup lock test signoff corners swaps clean

# Python packages the benches, plots and tests import.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The main job: the whole transistor PLL locking at tt, and its lock transient drawn. signoff sim
# prints the loop's rows; it exits non-zero while one of them is unmeasured (model_agreement, until
# the loop model exists), so its status is not taken here: the plot fails on its own if the run left
# no phase-error record (signoff empties the run folder first).
lock: setup
	-signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOOPRUN) doc/plots/lock_tt.png

# Known-answer tests of the measurement code.
test: setup
	$(PYTHON) -m pytest -q tests

# The whole sign-off, as CI runs it.
signoff: setup
	signoff run $(CONFIG)

# Longer sweeps outside CI (results recorded in doc/runs.md): each block's bench at the
# specification's crossings.
corners: setup
	bash benches/crossings.sh

# The loop closed on behavioural stand-ins, then with each block swapped for its transistors.
swaps: setup
	bash benches/swaps.sh

clean:
	rm -rf build
