"""Run minutes of a sign-off folder."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import run_minutes  # noqa: E402


def touch(path, t):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").close()
    os.utime(path, (t, t))


def test_copied_deck_does_not_start_the_run(tmp_path):
    # A deck copied in with an hour-old time; the command line at 1000 s, the last file 150 s on.
    run = tmp_path / "spec" / "presc" / "fast"
    touch(str(run / "presc_ring.sp"), 1000.0 - 3600)
    touch(str(run / "command.log.cmd"), 1000.0)
    touch(str(run / "command.log"), 1150.0)
    runs = list(run_minutes.run_folders(str(tmp_path)))
    assert len(runs) == 1
    folder, files = runs[0]
    assert run_minutes.run_minutes(folder, files, []) == 2.5


def test_fault_wrapper_counts_its_set_up_only(tmp_path):
    # The wrapper's command at 0 s, its inner run from 60 to 600 s: the wrapper counts 1 minute.
    touch(str(tmp_path / "f" / "spec" / "x.log.cmd"), 0.0)
    touch(str(tmp_path / "f" / "spec" / "x.log"), 700.0)
    touch(str(tmp_path / "f" / "spec" / "in" / "spec" / "m" / "tt" / "command.log.cmd"), 60.0)
    touch(str(tmp_path / "f" / "spec" / "in" / "spec" / "m" / "tt" / "command.log"), 600.0)
    runs = list(run_minutes.run_folders(str(tmp_path)))
    by = {os.path.relpath(f, str(tmp_path)): (f, fs) for f, fs in runs}
    outer = by[os.path.join("f", "spec")]
    inner = by[os.path.join("f", "spec", "in", "spec", "m", "tt")]
    starts = run_minutes.inner_starts(outer[0], runs)
    assert run_minutes.run_minutes(outer[0], outer[1], starts) == 1.0
    assert run_minutes.run_minutes(inner[0], inner[1], []) == 9.0


def test_empty_folder_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "run_minutes.py"),
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0 and "no run folders" in r.stderr
