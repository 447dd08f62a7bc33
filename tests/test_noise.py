"""Noise budget tests."""
import copy
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise as bench  # noqa: E402  benches/noise.py (first on the path)
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_noise", os.path.join(ROOT, "model", "noise.py"))
mn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mn)
import params as mp  # noqa: E402

V = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
F_OP = 1.0e9


def base_params():
    """A loop near the design centre: 1 GHz at 0.9 V, Kvco/f about 0.2 /V, 50 uA pump."""
    rows = [[F_OP * math.exp(0.2 * (v - 0.9)) * (1 - 0.04 * (c - 2)) for v in V] for c in range(16)]
    return {
        "corner": "test", "vdd_v": 1.8, "temp_c": 27.0, "f_ref_hz": 50e6,
        "ring": {"v_v": V, "f_hz": rows, "start_s": 150e-9},
        "pump": {"v_v": V, "i_up_a": [50e-6] * 9, "i_dn_a": [50e-6] * 9,
                 "leak_a": [0.0] * 9, "off_leak_a": [0.0] * 9,
                 "code_gain": [1.0] * 4},
        "pfd": {"reset_s": 400e-12},
        "filter": {"r_ohm": 20e3, "c1_f": 24e-12, "c2_f": 0.8e-12, "c1_iso_leak_a": 0.0},
        "vc_set_v": 0.9, "divider": {"first_edge_vco_cycles": 21.0},
        "lockwin": {"threshold_s": 700e-12},
        "noise": {
            "op": {"code": 2, "vctrl_v": 0.9, "f_hz": F_OP},
            "ring": {"f_hz": F_OP, "i_stage_a": 300e-6, "white_c": 1e3, "flicker_c": 0.0,
                     "flicker_ef": 1.0, "v_v": V, "i_stage_v_a": [300e-6] * 9,
                     "bias_f_hz": [1e3, 1e9], "bias_sf_hz2_hz": [0.0, 0.0]},
            "pump": {"vctrl_v": 0.9, "i_up_a": 50e-6, "i_dn_a": 50e-6, "f_hz": [1e3, 1e9],
                     "s_white_a2_hz": [1e-24, 1e-24], "s_flicker_a2_hz": [0.0, 0.0]},
            "filter": {"other_f_hz": [1e3, 1e9], "other_v2_hz": [0.0, 0.0]},
            "edges": {"refbuf_s": 0.0, "pfd_s": 0.0, "divider_s": 0.0},
        },
    }


def test_4ktr_known_resistor():
    print("4kTR of 20 kOhm at 27 and 125 C")
    assert mn.thermal_v2_hz(20e3, 27.0) == pytest.approx(3.3155e-16, rel=1e-3)
    assert mn.thermal_v2_hz(20e3, 125.0) == pytest.approx(4.3979e-16, rel=1e-3)


def test_integral_flat_and_one_over_f2():
    print("integral of a flat and a 1/f^2 spectrum over 10 kHz..25 MHz")
    f = mn.grid()
    assert mn.integrate(f, np.full_like(f, 1e-30)) == pytest.approx(1e-30 * (25e6 - 10e3), rel=1e-4)
    assert mn.integrate(f, 1e-20 / f ** 2) == pytest.approx(1e-20 * (1 / 10e3 - 1 / 25e6), rel=1e-4)


def test_shaping_ends():
    print("closed-loop shaping at f -> 0 and f -> infinity")
    p = mp.check(base_params())
    hv, hr = mn.shaping(p, 2, 0.9, np.array([10.0, 5e9]))
    assert hv[0] < 1e-6 and hr[0] == pytest.approx(1.0, abs=1e-3)
    assert hv[1] == pytest.approx(1.0, abs=1e-3) and hr[1] < 1e-4


def test_vco_white_far_out():
    print("ring white noise far outside the loop: c/f^2 over (2 pi f_vco)^2")
    p = base_params()
    f = np.array([5e9])
    s = mn.vco_time_psd(p, 2, 0.9, 20, f)["vco_stages"][0]
    assert s == pytest.approx(1e3 / 5e9 ** 2 / (2 * math.pi * F_OP) ** 2, rel=2e-3)


def test_pump_and_edges_in_band():
    print("pump and edge noise well inside the loop: input-referred timing noise")
    p = base_params()
    p["noise"]["edges"]["refbuf_s"] = 1e-12
    f = np.array([10.0])
    s = mn.vco_time_psd(p, 2, 0.9, 20, f)
    d = 400e-12 * 50e6
    assert s["pump"][0] == pytest.approx(d * 1e-24 / (50e-6 * 50e6) ** 2, rel=2e-3)
    assert s["refbuf"][0] == pytest.approx(2 * 1e-24 / 50e6, rel=2e-3)


def test_jitter_total_is_rss():
    p = base_params()
    j = mn.jitter(p, 2, 0.9, 20)
    assert j["total"] == pytest.approx(math.sqrt(sum(j[k] ** 2 for k in mn.SOURCES)), rel=1e-9)
    assert j["vco_stages"] > 0 and j["pump"] > 0


def test_phase_noise_dbc():
    print("dBc/Hz at CLKOUT: half the VCO's phase, single sideband")
    p = base_params()
    f = np.array([5e9])
    s_t = mn.vco_time_psd(p, 2, 0.9, 20, f)["vco_stages"][0]
    l_db = mn.phase_noise(p, 2, 0.9, 20, f)["vco_stages"][0]
    assert l_db == pytest.approx(10 * math.log10((2 * math.pi * F_OP / 2) ** 2 * s_t / 2), abs=1e-6)


def test_missing_noise_object_fails():
    p = base_params()
    del p["noise"]
    with pytest.raises(mp.ParamsError, match="noise"):
        mn.jitter(p, 2, 0.9, 20)


@pytest.mark.parametrize("path,value", [
    (("ring", "white_c"), None),
    (("ring", "white_c"), "big"),
    (("ring", "white_c"), float("nan")),
    (("pump", "s_white_a2_hz"), [1e-24]),
    (("ring", "bias_f_hz"), [1e9, 1e3]),
    (("edges", "pfd_s"), -1e-12),
])
def test_garbled_noise_object_fails(path, value):
    p = base_params()
    node = p["noise"]
    for k in path[:-1]:
        node = node[k]
    if value is None:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    with pytest.raises(mp.ParamsError, match=".".join(path)):
        mn.jitter(p, 2, 0.9, 20)


def test_kick_fit_recovers_delays():
    print("kick fit: known edge delays out of crossing times")
    period = 1e-9
    n = np.arange(60)
    kicks = [(10.3e-9, 2e-12), (25.6e-9, -1.5e-12), (40.1e-9, 0.5e-12)]
    tc = 0.2e-9 + n * period
    for te, dt in kicks:
        tc = tc + np.where(tc > te, dt, 0.0)
    delays, resid = bench.fit_kicks(tc, [(k[0] - 20e-12, k[0]) for k in kicks], period)
    assert np.allclose(delays, [k[1] for k in kicks], atol=1e-16)
    assert resid < 1e-16


def test_expose_adds_ports():
    text = ".subckt ring VDD VSS\n+ OUT\nXM1 OUT N1 VSS VSS nfet w=1\n.ends ring\n"
    lines = bench.expose(text, "ring", ["N1"], "ring_probe")
    assert lines[0] == ".subckt ring_probe VDD VSS OUT N1"
    assert lines[-1].startswith(".ends")
    with pytest.raises(bench.NoiseBenchError):
        bench.expose(text, "ring", ["out"], "ring_probe")


def test_raw_reader_refuses_garbage(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n"
                   "\t1\tonoise_spectrum\tv\nValues:\n 0\t1.0\n\t2.0\n")
    with pytest.raises(bench.NoiseBenchError):
        bench.read_raw(str(bad))
    with pytest.raises(bench.NoiseBenchError):
        bench.read_raw(str(tmp_path / "none.raw"))


HIER = """.subckt ring VDD VSS SUM NBN_X
XMPS1 P1 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=26 $ starve
XMPI1 N1 N3 P1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
XMNI1 N1 N3 Q1 VSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
XMNS1 Q1 NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=26
XMPI2 N2 N1 P2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
XB1 N1 VSS BAND0 ring_bank
.ends ring
.subckt ring_bank N VSS BAND0
XC0 N K0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS0 K0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ring_bank
"""

FLAT = """.subckt ring VDD VSS SUM
X0 VDD SUM p1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 p1 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 n1 n3 p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
X3 q1 nbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X4 n2 n1 p2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
X5 xb1_k0 n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X6 VSS BAND0 xb1_k0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 n1 VSS 1f
.ends ring
"""


def test_stage_one_in_the_schematic():
    print("stage 1 of a hierarchical ring: the bank's switch by its plate, not stage 2's inverter")
    devs = bench.flat_devices(HIER, "ring")
    names = sorted(d[0] for d in bench.stage_one(devs))
    assert names == ["xb1.xs0", "xmni1", "xmns1", "xmpi1", "xmps1"]
    assert bench.starve_units(devs, "p1", "sum", "vdd") == [("sky130_fd_pr__pfet_01v8_lvt", "w=1 l=0.35 m=26")]


def test_stage_one_in_a_flat_extraction():
    print("stage 1 of a flat extracted ring: renumbered devices, drain and source either way round")
    devs = bench.flat_devices(FLAT, "ring")
    assert sorted(d[0] for d in bench.stage_one(devs)) == ["x0", "x1", "x2", "x3", "x6"]
    assert len(bench.starve_units(devs, "p1", "sum", "vdd")) == 2
    assert len(bench.starve_units(devs, "q1", "nbn", "vss")) == 1


def test_starve_units_and_cells_missing():
    print("a ring without a stage's starve device, or without the ring, must fail")
    devs = bench.flat_devices(FLAT, "ring")
    with pytest.raises(bench.NoiseBenchError):
        bench.starve_units(devs, "q2", "nbn", "vss")
    with pytest.raises(bench.NoiseBenchError):
        bench.flat_devices(FLAT, "ringbias")


def test_bench_reads_kvco_as_the_model_does():
    print("the noise bench's ring f and Kvco are the model's interpolant, local at the point")
    p = base_params()
    p["ring"]["f_hz"][2] = [F_OP * math.exp(0.3 * (v - 0.9) - 0.1 * (v - 0.9) ** 2) for v in V]
    for v in (0.5, 0.72, 0.9, 1.3):
        assert bench.ring_f(p, 2, v) == pytest.approx(mn._loop.f_vco(p, 2, v), rel=1e-12)
        assert bench.ring_kvco(p, 2, v) == pytest.approx(mn._loop.kvco(p, 2, v), rel=1e-12)
        kv = F_OP * math.exp(0.3 * (v - 0.9) - 0.1 * (v - 0.9) ** 2) * (0.3 - 0.2 * (v - 0.9))
        assert bench.ring_kvco(p, 2, v) == pytest.approx(kv, rel=1e-9)
