"""Prescaler bench tests."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure  # noqa: E402
import presc_post as p  # noqa: E402


def test_plain_count():
    ck = np.arange(200) * 1e-9
    out = np.arange(1, 8) * 17e-9 + 0.3e-9
    assert list(p.count_cycles(ck, out)) == [17] * 6


def test_delay_straddling_an_input_edge():
    # Each output edge lands 0.003 period before or after the input edge after its cause, by turns.
    ck = np.arange(200) * 1e-9
    k = np.arange(4)
    out = (17 * k + 1.0 + np.where(k % 2, 0.003, -0.003)) * 1e-9
    assert list(p.count_cycles(ck, out)) == [17, 17, 17]


def test_wrong_count_is_seen():
    ck = np.arange(200) * 1e-9
    out = np.array([17, 34, 52, 69]) * 1e-9 + 0.3e-9
    assert list(p.count_cycles(ck, out)) == [17, 18, 17]


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        p.count_cycles(np.arange(10) * 1e-9, np.array([3e-9]))


def test_ring_record_needs_its_vectors(tmp_path, monkeypatch, capsys):
    # The ring's output is VCO, the ring instance's own port name; an old record fails.
    (tmp_path / "ring.txt").write_text(" time v(rout) v(VDD)\n 0 0 1.8\n 1e-9 1.8 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p.main() == 1
    assert "no vector v(VCO)" in capsys.readouterr().err
