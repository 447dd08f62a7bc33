#!/usr/bin/env python3
"""PLL control logic: reset test and closed-loop bench."""
import argparse
import json
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)

from checks import parse_reset_log, total  # noqa: E402

RTL = ["ctrl_pkg.sv", "sync2.sv", "rstsync.sv", "divcount.sv", "bandsearch.sv", "lockdet.sv",
       "regs.sv", "seq.sv", "pll_ctrl.sv"]
CORNERS = ("tt", "slow", "fast")
CASES_DIR = os.path.join(ROOT, "tests", "cases")
PROVISIONAL = os.path.join(CASES_DIR, "params_provisional.json")


def fail(msg):
    print(f"logic: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(msg):
    print(f"logic: {msg}", flush=True)


def corner_files(given):
    """The parameter file of each corner; the provisional file stands in until they exist."""
    if given:
        out = {}
        for item in given:
            corner, sep, path = item.partition("=")
            if not sep or not corner or not path:
                fail(f"--params {item!r}: expected CORNER=FILE")
            out[corner] = os.path.abspath(path)
    else:
        out = {c: os.path.join(CASES_DIR, f"params_{c}.json") for c in CORNERS}
        if not any(os.path.isfile(p) for p in out.values()):
            say("no corner parameter files yet: every corner uses params_provisional.json")
            out = {c: PROVISIONAL for c in CORNERS}
    missing = [c for c in CORNERS if c not in out]
    if missing:
        fail(f"no parameter file for {', '.join(missing)}: the cases need tt, slow and fast")
    sys.path.insert(0, ROOT)
    from model import params as model_params
    for c, p in out.items():
        try:
            model_params.load(p)
        except model_params.ParamsError as e:
            fail(f"{c}: {e}")
    return out


def reset_test(build):
    """Build and run the Icarus reset test with DIV stopped and running."""
    vvp = os.path.join(build, "reset.vvp")
    src = [os.path.join(ROOT, "rtl", f) for f in RTL] + [os.path.join(HERE, "reset_tb.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"reset test does not build:\n{r.stdout}{r.stderr}")
    text = ""
    for args in ([], ["+div_running"]):
        r = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True)
        for line in r.stdout.splitlines():
            if line.startswith("reset test"):
                say(line)
        if r.returncode != 0:
            fail(f"reset test crashed (vvp {' '.join(args)}):\n{r.stdout}{r.stderr}")
        text += r.stdout
    try:
        return sum(parse_reset_log(text).values())
    except ValueError as e:
        fail(str(e))


def bench(build, params, cases):
    """Build the logic for cocotb on Icarus and run the closed-loop cases."""
    from cocotb_tools.runner import get_runner

    results = os.path.join(build, "cases.jsonl")
    if os.path.exists(results):
        os.remove(results)
    runner = get_runner("icarus")
    runner.build(sources=[os.path.join(ROOT, "rtl", f) for f in RTL], hdl_toplevel="pll_ctrl",
                 build_dir=os.path.join(build, "sim"), build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True)
    path = os.pathsep.join(p for p in (HERE, os.environ.get("PYTHONPATH")) if p)
    env = {"LOGIC_PARAMS": json.dumps(params), "LOGIC_RESULTS": results, "PYTHONPATH": path}
    if cases:
        env["LOGIC_CASES"] = cases
    runner.test(hdl_toplevel="pll_ctrl", test_module="bench_ctrl", test_dir=os.path.join(build, "sim"),
                build_dir=os.path.join(build, "sim"), extra_env=env, seed=1,
                results_xml=os.path.join(build, "results.xml"))
    if not os.path.isfile(results):
        fail("the bench recorded no case")
    with open(results) as f:
        try:
            records = [json.loads(line) for line in f if line.strip()]
        except json.JSONDecodeError as e:
            fail(f"garbled case record: {e}")
    try:
        checks, failures = total(records)
    except ValueError as e:
        fail(str(e))
    for r in records:
        if "case" in r:
            say(f"{r['case']}: {r['checks']} checks, {r['failures']} failed")
            for m in r["missed"]:
                say(f"    missed: {m}")
    return checks, failures


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--params", nargs="*", metavar="CORNER=FILE",
                    help="parameter file per corner (default: tests/cases/params_<corner>.json)")
    ap.add_argument("--cases", help="comma list of case names (default: every case)")
    args = ap.parse_args()
    build = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(build, exist_ok=True)
    params = corner_files(args.params)
    for c, p in params.items():
        say(f"{c}: {os.path.relpath(p, ROOT)}")

    start = time.time()
    say("reset test")
    unknowns = reset_test(build)
    say("closed-loop bench (cocotb on Icarus)")
    checks, failures = bench(build, params, args.cases)
    say(f"finished in {(time.time() - start) / 60:.1f} min")
    if checks == 0:
        fail("the bench made no check")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
