"""Logic bench checks."""
import math
import re

N_CODES = 16


class Tally:
    """Counted checks of one case; a failed check is logged and the case goes on."""

    def __init__(self, case, log=print):
        self.case = case
        self.log = log
        self.checks = 0
        self.failures = 0
        self.missed = []
        self.crashed = None

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.missed.append(what)
            self.log(f"FAIL {self.case}: {what}")
        return bool(ok)

    def record(self):
        return {"case": self.case, "checks": self.checks, "failures": self.failures,
                "missed": list(self.missed), "crashed": self.crashed}


def band_choice(freqs_hz, target_hz, w, fail_tol, slack=2.0, slower_by=0):
    """Codes the search may keep, and whether it must fail (None where it may go either way).

    A code's count is W·f/f_target. The search compares the last code at or above the target
    with the next slower one by |count − W| and keeps the slower only when it is nearer by more
    than `slower_by` counts; it fails when the kept code is off by more than `fail_tol`. Counts
    are whole edges, so two codes whose scores differ by less than `slack` counts are both accepted.
    """
    if len(freqs_hz) != N_CODES:
        raise ValueError(f"{len(freqs_hz)} band frequencies, expected {N_CODES}")
    for c, f in enumerate(freqs_hz):
        if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
            raise ValueError(f"band {c}: frequency {f!r} is not a positive number")
    if any(b >= a for a, b in zip(freqs_hz, freqs_hz[1:])):
        raise ValueError("band frequencies do not fall from code 0 to code 15")
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target {target_hz!r} is not a positive frequency")
    counts = [w * f / target_hz for f in freqs_hz]
    fast = [c for c in range(N_CODES) if counts[c] >= w]
    code = fast[-1] if fast else 0
    cands = [code] + ([code + 1] if code < N_CODES - 1 else [])
    dist = {c: abs(counts[c] - w) for c in cands}
    score = {c: dist[c] + (slower_by if c != code else 0) for c in cands}
    best = min(score.values())
    ok = {c for c in cands if score[c] - best < slack}
    if min(dist[c] for c in ok) > fail_tol + slack:
        must_fail = True
    elif max(dist[c] for c in ok) < fail_tol - slack:
        must_fail = False
    else:
        must_fail = None
    return ok, must_fail


_RESET = re.compile(r"^reset_unknowns_(\w+)\s*=\s*(\d+)\s*$", re.M)


def parse_reset_log(text, scenarios=("div_stopped", "div_running")):
    """Unknown output bits per reset scenario; a scenario missing from the log is an error."""
    found = {}
    for name, value in _RESET.findall(text):
        if name in found:
            raise ValueError(f"reset scenario {name} printed twice")
        found[name] = int(value)
    missing = [s for s in scenarios if s not in found]
    if missing:
        raise ValueError(f"reset test printed no result for {', '.join(missing)}")
    return found


def total(records):
    """Sum the planned cases' checks and failures; a case that crashed or left no record is an error."""
    plans = [r["plan"] for r in records if "plan" in r]
    if len(plans) != 1:
        raise ValueError(f"{len(plans)} case plans in the results, expected one")
    cases = plans[0]
    seen = {}
    for r in records:
        if "plan" in r:
            continue
        for key in ("case", "checks", "failures"):
            if key not in r:
                raise ValueError(f"case record without {key}: {r!r}")
        if r["case"] in seen:
            raise ValueError(f"case {r['case']} recorded twice")
        seen[r["case"]] = r
    missing = [c for c in cases if c not in seen]
    if missing:
        raise ValueError(f"cases left no record: {', '.join(missing)}")
    crashed = [f"{c} ({seen[c]['crashed']})" for c in cases if seen[c].get("crashed")]
    if crashed:
        raise ValueError(f"cases crashed: {'; '.join(crashed)}")
    checks = sum(r["checks"] for r in seen.values())
    failures = sum(r["failures"] for r in seen.values())
    return checks, failures
