"""Wake bench tests."""
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import blocks  # noqa: E402
import measure as m  # noqa: E402

_spec = importlib.util.spec_from_file_location(
    "loop_bench", os.path.join(os.path.dirname(blocks.__file__), "loop.py"))
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)

RECORD = """wake_ctl: started, band override 6
wake_ctl: 0.000 ns state 0 locked 0
wake_ctl: 3.270 ns state 2 locked 0
wake_ctl: 3.430 ns state 3 locked 0
wake_ctl: 3.450 ns state 4 locked 0
wake_ctl: tracking at 3.480 ns on REF from here: band 6 n 20 pump 1 vco_en 1 cp_en 1 div_rstn 1 vc_set 0 c1_iso 0
wake_ctl: 270.051 ns state 6 locked 0
wake_ctl: 350.051 ns state 7 locked 0
wake_ctl: 510.071 ns state 4 locked 0
wake_ctl: 1300.071 ns state 4 locked 1"""


def test_logic_record_outputs_and_states():
    outs, events = lb.logic_record(RECORD, 20e-9)
    assert outs == {"band": 6, "n": 20, "pump": 1, "vco_en": 1, "cp_en": 1, "div_rstn": 1,
                    "vc_set": 0, "c1_iso": 0}
    seq = lb.state_changes(events, 20e-9)
    assert [s for _, s in seq] == [4, 6, 7, 4]
    assert seq[1][0] == pytest.approx(270.051e-9) and seq[3][0] == pytest.approx(510.071e-9)
    assert [t for t, _, lk in events if lk] == [pytest.approx(1300.071e-9)]


def test_logic_record_refuses():
    with pytest.raises(m.MeasureError, match="did not run"):
        lb.logic_record("", 20e-9)
    with pytest.raises(m.MeasureError, match="never reached tracking"):
        lb.logic_record(RECORD.split("\n")[0], 20e-9)
    with pytest.raises(m.MeasureError, match="after the hand-over"):
        lb.logic_record(RECORD, 2e-9)
    with pytest.raises(m.MeasureError, match="no state before"):
        lb.state_changes([(5e-9, 4, 0)], 1e-9)


def test_charge_pwl_carries_q():
    q = 1.9e-14
    pts = np.array(lb.charge_pwl(100e-9, 172e-9, q)[4:-1].split(), float).reshape(-1, 2)
    assert np.trapezoid(pts[:, 1], pts[:, 0]) == pytest.approx(q, rel=1e-9)


def test_vco_cycles_known():
    vco = 1e-9 * np.arange(100)
    assert lb.vco_cycles(vco, 20.5e-9, 31.5e-9) == pytest.approx(11.0)
    with pytest.raises(m.MeasureError):
        lb.vco_cycles(vco, 200e-9, 201e-9)


SAVED = ("BAND3", "BAND2", "BAND1", "BAND0", "N4", "N0", "PUMP1", "PUMP0", "VCO_EN", "CP_EN",
         "VC_SET", "C1_ISO")


def test_logic_on_d_cosim(tmp_path):
    """rtl/ and the wrapper on pulses through ngspice, with the bench's own bridges: the pins
    start at their held levels and stay there through the logic's fast start, DIV_RSTN rises at
    its release, STANDBY acts on the third REF edge, WAKE = 8 cycles, DIV_RSTN rises on REF's
    falling edge, and the output vector's bits land on the right pins."""
    levels = dict(zip(lb.WAKE_PINS, [0, 1, 1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0]))
    # a folder with capitals, as a CI run's temporary folder has
    tmp_path = tmp_path / "RunFolder"
    tmp_path.mkdir()
    vvp = lb.build_logic(str(tmp_path), 6, lb.held_bits(levels), 10e-9 - 51e-12, 20e-9)
    assert os.path.basename(vvp).startswith("wake_ctl_")
    standby = blocks.pwl([(0, 0), (228e-9, 0), (228.1e-9, 1.8), (308e-9, 1.8), (308.1e-9, 0)])
    logic = "\n".join(lb.logic_lines(1.8, levels, vvp, standby, []))
    deck = open(os.path.join(HERE, "cases", "wake_logic.sp")).read().replace("{logic}", logic)
    (tmp_path / "wake_logic.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "wake_logic.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:]
    outs, events = lb.logic_record((tmp_path / "wake_ctl.txt").read_text(), 20e-9)
    assert outs["band"] == 6 and outs["pump"] == 1
    seq = lb.state_changes(events, 20e-9)
    assert [s for _, s in seq] == [4, 6, 7, 4]
    w = {k.lower(): v for k, v in m.read_wrdata(str(tmp_path / "wake_logic.txt")).items()}
    t = w["time"]
    at = lambda k, x: float(np.interp(x, t, w[k]))  # noqa: E731
    # held from the start, through the fast start (t < 4 ns), to the hand-over and beyond
    for x in (0.0, 1e-9, 3.4e-9, 15e-9, 100e-9):
        assert [round(at(f"v(s{k.lower()})", x) / 1.8) for k in SAVED] == [levels[k] for k in SAVED]
    assert m.crossings(t, w["v(sdiv_rstn)"], 0.9, "rise")[0] == pytest.approx(10e-9, abs=2e-12)
    assert m.crossings(t, w["v(svco_en)"], 0.9, "fall")[0] == pytest.approx(270e-9, abs=0.3e-9)
    assert m.crossings(t, w["v(svco_en)"], 0.9, "rise")[0] == pytest.approx(350e-9, abs=0.3e-9)
    assert m.crossings(t, w["v(scp_en)"], 0.9, "rise")[0] == pytest.approx(510e-9, abs=0.3e-9)
    assert m.crossings(t, w["v(sc1_iso)"], 0.9, "fall")[0] == pytest.approx(510e-9, abs=0.3e-9)
    assert m.crossings(t, w["v(sdiv_rstn)"], 0.9, "rise")[-1] == pytest.approx(520e-9, abs=0.3e-9)
