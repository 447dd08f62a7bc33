#!/usr/bin/env python3
"""Bench minutes of a sign-off run."""
import collections
import os
import sys

# Threads a run of these benches uses (ORFS runs on two cores); every other run is one thread.
THREADS = {"flow": 2}


def run_folders(top):
    """Folders holding one simulation run: signoff writes its command line there first."""
    for folder, _, files in os.walk(top):
        if any(f.endswith(".log.cmd") for f in files):
            yield folder, files


def run_minutes(folder, files, inner):
    """Minutes from a run folder's first command line to its last file. A folder that holds
    other runs (a fault's patched copy) counts only its set-up, up to its first inner run.

    A command bench may copy its decks in with their own older times (Tcl's file copy keeps
    them), so the run starts at its first command line, not at its oldest file.
    """
    times = [os.path.getmtime(os.path.join(folder, f)) for f in files]
    start = min(os.path.getmtime(os.path.join(folder, f)) for f in files if f.endswith(".log.cmd"))
    if inner:
        return max(0.0, min(inner) - start) / 60
    return (max(times) - start) / 60


def inner_starts(folder, runs):
    """Start times of the runs nested below a folder."""
    prefix = folder + os.sep
    return [min(os.path.getmtime(os.path.join(f, n)) for n in fs if n.endswith(".log.cmd"))
            for f, fs in runs if f.startswith(prefix)]


def bench_of(folder, top):
    """The bench a run folder belongs to: the folder after 'spec' in its path."""
    parts = os.path.relpath(folder, top).split(os.sep)
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    return parts[0]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_minutes.py SIGNOFF_OUT_FOLDER")
    top = sys.argv[1]
    if not os.path.isdir(top):
        sys.exit(f"run_minutes: no folder {top}")
    minutes = collections.defaultdict(list)
    runs = list(run_folders(top))
    for folder, files in runs:
        inner = inner_starts(folder, runs)
        minutes[bench_of(folder, top)].append(run_minutes(folder, files, inner))
    if not minutes:
        sys.exit(f"run_minutes: no run folders under {top}")
    # Print one line a bench
    print("== bench minutes: bench, runs, longest, total, threads a run")
    for bench, runs in sorted(minutes.items(), key=lambda kv: -sum(kv[1])):
        print(f"{bench:<12} {len(runs):>3} {max(runs):7.2f} {sum(runs):8.2f} {THREADS.get(bench, 1):>3}")
    core = sum(sum(r) * THREADS.get(b, 1) for b, r in minutes.items())
    print(f"core-minutes = {core:.1f}")


if __name__ == "__main__":
    main()
