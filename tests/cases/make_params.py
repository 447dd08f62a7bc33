"""Per-corner parameter files."""
import os
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import params  # noqa: E402

CORNERS = ("tt", "slow", "fast")
HERE = os.path.relpath(os.path.abspath(__file__), ROOT)


def fail(msg):
    print(f"make_params: {msg}", file=sys.stderr)
    sys.exit(1)


def find_one(top, name):
    hits = [os.path.join(d, name) for d, _, files in os.walk(top) if name in files]
    if len(hits) != 1:
        fail(f"{top}: expected one {name}, found {len(hits)}: {hits}")
    return hits[0]


def main():
    os.chdir(ROOT)
    # Run the model bench at the three corners side by side, each at its own temperature only:
    # signoff sim runs every row's `at` at every corner it is given.
    with open(os.path.join("signoff", "pll.limits.toml"), "rb") as f:
        temps = {c["name"]: c["temp"] for c in tomllib.load(f)["corner"]}
    runs = {}
    for corner in CORNERS:
        out = os.path.join("build", "params", corner)
        cmd = ["signoff", "sim", "signoff/pll.toml", "model", "--corner", corner,
               "--at", f"temp={temps[corner]}", "--out", out]
        print(f"make_params: {corner}: {' '.join(cmd)}", flush=True)
        log = open(os.path.join("build", f"params.{corner}.log"), "w")
        runs[corner] = (out, cmd, subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT))
    for corner, (out, cmd, proc) in runs.items():
        # Rows decide signoff sim's status (jitter is unmeasured away from slow): fail on the command.
        proc.wait()
        log = open(os.path.join("build", f"params.{corner}.log")).read()
        if "exited with" in log or "no such" in log.lower():
            fail(f"{corner}: the model bench failed (build/params.{corner}.log)")
        # Check, stamp and copy its parameter file.
        src = find_one(out, "params.json")
        try:
            p = params.load(src)
        except params.ParamsError as e:
            fail(f"{corner}: {src}: {e}")
        if p["corner"] != corner:
            fail(f"{corner}: {src} says corner {p['corner']!r}")
        p["generated_by"] = f"{HERE}: {' '.join(cmd)}"
        dst = os.path.join("tests", "cases", f"params_{corner}.json")
        params.save(p, dst)
        print(f"make_params: {corner}: wrote {dst}", flush=True)
    print("make_params: done")


if __name__ == "__main__":
    main()
