"""PLL control logic bench."""
import copy
import json
import math
import os
import random
import sys

import cocotb
from cocotb.triggers import Timer

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

from checks import Tally, band_choice  # noqa: E402
from model import bandsearch, loop, params as model_params  # noqa: E402

T_PS = 20000
HALF_PS = T_PS // 2
CONSTS = bandsearch.read_constants(os.path.join(ROOT, "rtl", "ctrl_pkg.sv"))
W, L = CONSTS["W"], CONSTS["L"]
STATES = {"BIASING": 0, "SEARCHING": 1, "PRESETTING": 2, "CLOSING": 3, "TRACKING": 4,
          "FAILED": 5, "ASLEEP": 6, "WAKING": 7}
ADDR_N, ADDR_OVERRIDE, ADDR_STATUS, ADDR_STATE = 0, 1, 2, 3
SETTLED_S = 100e-12
# Six counts at most: three short binary steps, the last over W, the kept code and a neighbour
SEARCH_BUDGET = sum(CONSTS["SETTLE"] + w + 16 for w in (CONSTS["W_FIRST"], CONSTS["W_COARSE"],
                                                       CONSTS["W_COARSE"], W, W, W)) + 64
COLD_BUDGET = CONSTS["BIAS_SETTLE"] + SEARCH_BUDGET     # from reset: the bias settles first
PRESET_BUDGET = CONSTS["SETTLE"] + W + 24               # the override's count of its code


def corner_params():
    """Parameter files by corner, as run.py passes them."""
    spec = os.environ.get("LOGIC_PARAMS")
    if not spec:
        raise RuntimeError("LOGIC_PARAMS is not set: run the bench through tests/logic/run.py")
    return {c: model_params.load(p) for c, p in json.loads(spec).items()}


PARAMS = corner_params()


def record(entry):
    with open(os.environ["LOGIC_RESULTS"], "a") as f:
        f.write(json.dumps(entry) + "\n")


def scaled(params, factor):
    """The same corner with every band's frequency scaled."""
    p = copy.deepcopy(params)
    p["ring"]["f_hz"] = [[f * factor for f in row] for row in p["ring"]["f_hz"]]
    return p


def expected(params, n):
    """Codes the search may keep at N, and whether it must fail."""
    freqs = [loop.f_vco(params, c, params["vc_set_v"]) for c in range(16)]
    return band_choice(freqs, n * params["f_ref_hz"], W, CONSTS["FAIL_TOL"],
                       slower_by=CONSTS["SLOWER_BY"])


def r25_params():
    """The typical corner slowed until code 8 at VC_SET runs 580 MHz."""
    p = PARAMS["tt"]
    return scaled(p, 580e6 / loop.f_vco(p, 8, p["vc_set_v"]))


R25_PARAMS = r25_params()


class Loop:
    """The logic closed around the model's plant, one REF period a step."""

    def __init__(self, dut, params, seed=1, draw_first_edge=False):
        self.dut = dut
        self.plant = loop.Plant(params, seed=seed, draw_first_edge=draw_first_edge)
        self.rng = random.Random(seed)
        self.cycle = 0
        self.dead = False
        self.pherr_at_rise = False
        self.pherr_forced = {}
        self.pherr_stuck = None
        self.pherr_next = 0
        self.pherr_when = None
        self.pherr_mode = None
        self.n_good = 20
        self.n_slips = 0
        self.falls = []
        self.writes = []
        self.writing = False
        self.pin_slips = 0
        self.read_addr = ADDR_STATUS
        self.trace = []

    async def reset(self):
        d = self.dut
        for name in ("ref_clk", "div", "pherr", "standby", "wr_en"):
            getattr(d, name).value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.rst_n.value = 0
        await Timer(T_PS, unit="ps")
        d.rst_n.value = 1
        await Timer(1, unit="ps")

    def write(self, addr, data):
        self.writes.append((addr, data))

    def state(self):
        return int(self.dut.u_seq.state.value)

    def outputs(self):
        d = self.dut
        return dict(band=int(d.band.value), n=int(d.n.value), vco_en=int(d.vco_en.value),
                    cp_en=int(d.cp_en.value), div_rstn=int(d.u_seq.div_rstn_next.value),
                    vc_set=int(d.vc_set.value), c1_iso=int(d.c1_iso.value), pump=int(d.pump.value))

    async def step(self):
        """One REF period: sample the logic, run the plant, drive DIV and PHERR."""
        d = self.dut
        d.ref_clk.value = 1
        if self.pherr_when == "with":
            d.pherr.value = self.pherr_next
        await Timer(1, unit="ps")
        if self.pherr_when == "after":
            d.pherr.value = self.pherr_next
        t = 1

        # Apply one queued register write for this period
        if self.writes:
            addr, data = self.writes.pop(0)
            d.wr_en.value, d.addr.value, d.wdata.value = 1, addr, data
            self.writing = True
        else:
            d.wr_en.value = 0
            d.addr.value = self.read_addr
            self.writing = False

        # Count an N outside the divider's range, and run the plant at the last good one
        out = self.outputs()
        if 16 <= out["n"] <= 24:
            self.n_good = out["n"]
        else:
            self.n_slips += 1
        rises, pherr = self.plant.ref_cycle(out["band"], self.n_good, out["vco_en"], out["cp_en"],
                                            out["div_rstn"], out["vc_set"], out["c1_iso"],
                                            pump=out["pump"])
        if self.dead:
            rises = []
        pherr = self.pherr_forced.pop(self.cycle, pherr)
        if self.pherr_stuck is not None:
            pherr = self.pherr_stuck
        f = max(self.plant.f_vco_hz, 1e8)
        high_ps = max(1, round(4 / f * 1e12))

        events = [(tf - T_PS, 1, "fall") for tf in self.falls]
        self.falls = []
        for r in rises:
            # Keep a rise inside its period: one that rounds up to T would be lost
            tr = min(max(2, round(r * 1e12)), T_PS - 1)
            events.append((tr, 0, "rise"))
            events.append((tr + high_ps, 1, "fall"))
        events.append((HALF_PS, 2, "ref_fall"))
        events.append((HALF_PS + 1, 3, "pin"))

        # Move PHERR to REF's next rising edge: 1 ps before it, with it, or 1 ps after it
        self.pherr_when = None
        if self.pherr_at_rise:
            self.pherr_next = int(pherr)
            self.pherr_when = self.pherr_mode or self.rng.choice(("before", "with", "after"))
            if self.pherr_when == "before":
                events.append((T_PS - 1, 4, "pherr"))
        events.sort()
        for te, _, kind in events:
            if te >= T_PS:
                self.falls.append(te)
                continue
            if te > t:
                await Timer(te - t, unit="ps")
                t = te
            if kind == "rise":
                d.div.value = 1
            elif kind == "fall":
                d.div.value = 0
            elif kind == "ref_fall":
                d.ref_clk.value = 0
                if not self.pherr_at_rise:
                    d.pherr.value = int(pherr)
            elif kind == "pherr":
                d.pherr.value = self.pherr_next
            elif kind == "pin":
                if int(d.div_rstn.value) != out["div_rstn"]:
                    self.pin_slips += 1
        rdata = None if self.writing else int(d.rdata.value)
        status = rdata if self.read_addr == ADDR_STATUS else None
        self.trace.append(dict(out, cycle=self.cycle, state=self.state(),
                               locked=int(d.u_lockdet.locked.value), status=status,
                               read=(None if self.writing else self.read_addr, rdata),
                               err=self.plant.phase_error_s, rises=len(rises),
                               rise0=rises[0] if rises else None,
                               step=int(d.u_bandsearch.step.value),
                               counted=int(d.u_bandsearch.counted.value),
                               band_count=int(d.u_bandsearch.band_count.value)))
        await Timer(T_PS - t, unit="ps")
        self.cycle += 1

    async def run(self, cycles, until=None):
        """Run up to `cycles` periods; stop early once until(last trace entry) holds."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self.trace[-1]):
                return True
        return until is None

    async def run_to_lock(self, cycles):
        return await self.run(cycles, lambda e: e["locked"])

    def since(self, cycle):
        return [e for e in self.trace if e["cycle"] >= cycle]


def searched_band(entries):
    """The band held when a search ended in CLOSING, or None."""
    for e in entries:
        if e["state"] == STATES["CLOSING"]:
            return e["band"]
    return None


def model_search(params, n, seed=1, stop=lambda ctl: False):
    """The model's copy of the search at N on the same plant, until it closes, fails or stop(ctl)."""
    plant = loop.Plant(params, seed=seed)
    ctl = bandsearch.Controller(n, CONSTS)
    for _ in range(COLD_BUDGET + 64):
        rises, pherr = plant.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
        if stop(ctl) or ctl.state == "CLOSING" or ctl.search_failed:
            break
    return ctl


def model_band(params, n, seed):
    """The band and pump code that the model's copy of the search closes on, same plant."""
    ctl = model_search(params, n, seed)
    if ctl.search_failed or ctl.state != "CLOSING":
        return None, None
    return ctl.band, ctl.pump


def repair_n(params, seed=1):
    """The first N of 16..24 at which the model's search takes its repair step (step 6), or None.

    The step runs only where a short count lets the code under the target pass, which depends on
    the corner's measured bands: the case picks its N from the parameter file it runs on.
    """
    for n in range(16, 25):
        if model_search(params, n, seed, stop=lambda ctl: ctl.step == 6).step == 6:
            return n
    return None


def last_pair(params, n, seed=1):
    """The model's search at N: its last two counts, [(code, count), (code, count)]."""
    return model_search(params, n, seed).log[-2:]


def lean_scale(params, n, margin, seed=1):
    """The first scale of the corner's bands, 0.85 up to 1.15, at which the model's search ends on a
    pair that brackets the target with its slower code nearer by exactly `margin` counts, or None.

    Returns (scale, faster code, slower code, faster count, slower count).
    """
    for k in range(151):
        factor = 0.85 + 0.002 * k
        pair = last_pair(scaled(params, factor), n, seed)
        if len(pair) < 2 or abs(pair[0][0] - pair[1][0]) != 1:
            continue
        (c_fast, n_fast), (c_slow, n_slow) = sorted(pair)
        if n_fast >= W > n_slow and (n_fast - W) - (W - n_slow) == margin:
            return factor, c_fast, c_slow, n_fast, n_slow
    return None


def closing_pump(entries):
    """The pump code on the first cycle of CLOSING, or None."""
    for e in entries:
        if e["state"] == STATES["CLOSING"]:
            return e["pump"]
    return None


def pump_slips(trace):
    """Cycles whose PUMP is not 1 from reset to the first count of a band in use, or else the
    model's code of the N, band and count that the last such count left, one cycle after it."""
    slips = []
    want = bandsearch.PUMP_RESET
    for prev, e in zip([None] + trace, trace):
        if e["cycle"] < bandsearch.RESET_SYNC:
            want = bandsearch.PUMP_RESET
        elif prev is None or prev["cycle"] != e["cycle"] - 1:
            continue
        elif prev["counted"]:
            want = bandsearch.pump_code(prev["n"], prev["band"], prev["band_count"], W)
        if e["pump"] != want:
            slips.append((e["cycle"], e["pump"], want))
    return slips


def check_pins(tally, lp):
    tally.check(lp.n_slips == 0, f"N pins within 16..24 ({lp.n_slips} periods outside)")
    slips = pump_slips(lp.trace)
    tally.check(lp.trace and not slips, "PUMP is the model's code of N, band and the band's count one "
                f"cycle after each count, 1 before ({len(slips)} cycles differ, first (cycle, read, "
                f"expected): {slips[:3]})")
    tally.check(lp.pin_slips == 0,
                f"DIV_RSTN followed its falling-edge release ({lp.pin_slips} periods slipped)")
    tally.check(all(e["locked"] == 0 for e in lp.trace if e["state"] != STATES["TRACKING"]),
                "lock status clear outside tracking")


def repair_scale(params, seed=1):
    """The first scale of a corner's bands, 0.90 up to 1.10, at which the model's search takes its
    repair step at some N, and that N; or None."""
    for k in range(101):
        factor = 0.90 + 0.002 * k
        n = repair_n(scaled(params, factor), seed)
        if n is not None:
            return factor, n
    return None


async def cold_lock_repair(dut, tally):
    """Cold lock at each corner's first N whose bands make the search repair a short count.

    Whether a short count lets a slower code pass depends on the corner's measured bands, so the
    case looks for the N in each parameter file; where no corner reaches the step, the typical
    bands are scaled until the model's search takes it, as the last step's lean case does.
    """
    found = {c: repair_n(PARAMS[c]) for c in PARAMS}
    for corner, n in found.items():
        dut._log.info(f"{corner}: the model's search repairs a short count at "
                      + (f"N = {n}" if n is not None else "no N of 16..24"))
    plants = [(c, PARAMS[c], n) for c, n in found.items() if n is not None]
    if not plants:
        hit = repair_scale(PARAMS["tt"])
        if hit is not None:
            factor, n = hit
            dut._log.info(f"tt bands x{factor:.3f}: the model's search repairs a short count at N = {n}")
            plants = [(f"tt x{factor:.3f}", scaled(PARAMS["tt"], factor), n)]
    tally.check(bool(plants), "a plant (a corner's bands, else the typical bands scaled) and N at "
                "which the search takes its repair step")
    for name, p, n in plants:
        await cold_lock(dut, name, n, tally, repair=True, params=p)


async def cold_lock(dut, corner, n, tally, seed=1, repair=False, params=None):
    """Reset, search and lock at N; check the band, the lock and the phase error.

    With repair, a short count lets the code under the target pass, and the search must count
    the next faster code over W as well (its last step).
    """
    p = PARAMS[corner] if params is None else params
    lp = Loop(dut, p, seed=seed)
    tally.trace = lp.trace
    await lp.reset()
    await lp.run(3)
    lp.write(ADDR_N, n)
    ok, must_fail = expected(p, n)
    locked = await lp.run_to_lock(SEARCH_BUDGET + 1200)
    band = searched_band(lp.trace)
    tally.check(not any(e["state"] == STATES["FAILED"] for e in lp.trace),
                f"{corner} N={n}: search did not fail")
    tally.check(locked, f"{corner} N={n}: locked flag set")
    tally.check(band in ok, f"{corner} N={n}: kept band {band}, nearer of two is {sorted(ok)}")
    tally.check(must_fail is not True, f"{corner} N={n}: target inside a band by the plant")
    if repair:
        steps = sorted({e["step"] for e in lp.trace if e["state"] == STATES["SEARCHING"]})
        tally.check(6 in steps, f"{corner} N={n}: the search compared the kept code with the next "
                    f"faster one (steps {steps})")
    mirror, mirror_pump = model_band(p, n, seed)
    tally.check(mirror == band, f"{corner} N={n}: the model's search keeps the same band ({mirror}, {band})")
    pump = closing_pump(lp.trace)
    tally.check(mirror_pump is not None and mirror_pump == pump,
                f"{corner} N={n}: the model's logic closes on the same pump code ({mirror_pump}, {pump})")
    await lp.run(300)
    err = lp.plant.phase_error_s
    lock_at = next((e["cycle"] for e in lp.trace if e["locked"]), None)
    begin = first(lp.trace, lambda e: e["state"] == STATES["SEARCHING"])
    close = first(lp.trace, lambda e: e["state"] == STATES["CLOSING"])
    took = None if begin is None or close is None else close["cycle"] - begin["cycle"]
    tally.log(f"{corner} N={n}: band {band} (nearer of two: {sorted(ok)}), pump code {pump}, "
              f"search {took} cycles, locked at cycle {lock_at}, phase error {err * 1e12:.1f} ps, "
              f"VCTRL {lp.plant.vctrl_v:.3f} V")
    tally.check(math.isfinite(err) and abs(err) < SETTLED_S,
                f"{corner} N={n}: phase error {err * 1e12:.1f} ps at the end (within 100 ps)")
    st = lp.trace[-1]["status"]
    tally.check(st is not None and (st & 1) == 1 and (st >> 4) == band and (st & 6) == 0,
                f"{corner} N={n}: status reads locked, band {band}, no error (read {st})")
    check_pins(tally, lp)
    return lp


async def last_step_lean(dut, tally):
    """The last step keeps the slower code only when it is nearer by more than SLOWER_BY counts.

    The typical corner's bands are scaled until the model's search ends on a pair whose slower code
    is nearer by SLOWER_BY counts (the faster is kept), then by SLOWER_BY + 1 (the slower is kept);
    the logic runs on the same plant and must keep the same code and lock.
    """
    lean, n = CONSTS["SLOWER_BY"], 20
    for margin, keep in ((lean, "faster"), (lean + 1, "slower")):
        found = lean_scale(PARAMS["tt"], n, margin)
        tally.check(found is not None, f"a scale of the typical bands whose last pair has its slower "
                    f"code nearer by {margin}")
        if found is None:
            continue
        factor, c_fast, c_slow, n_fast, n_slow = found
        want = c_fast if keep == "faster" else c_slow
        p = scaled(PARAMS["tt"], factor)
        lp = Loop(dut, p)
        tally.trace = lp.trace
        await lp.reset()
        await lp.run(3)
        lp.write(ADDR_N, n)
        locked = await lp.run_to_lock(SEARCH_BUDGET + 1200)
        band = searched_band(lp.trace)
        tally.log(f"lean x{factor:.3f} N={n}: counts {n_fast} (code {c_fast}) and {n_slow} (code {c_slow}), "
                  f"slower nearer by {margin}: band {band}, the {keep} code {want} expected")
        tally.check(band == want, f"lean x{factor:.3f} N={n}: kept band {band}, the {keep} code is {want} "
                    f"(counts {n_fast} and {n_slow}, SLOWER_BY = {lean})")
        mirror, _ = model_band(p, n, 1)
        tally.check(mirror == band, f"lean x{factor:.3f} N={n}: the model's search keeps the same band "
                    f"({mirror}, {band})")
        tally.check(locked, f"lean x{factor:.3f} N={n}: locked flag set")
        check_pins(tally, lp)


async def locked_at(dut, params, n, tally, seed=1, what=""):
    """A loop reset, searched and locked at N, then settled."""
    lp = Loop(dut, params, seed=seed)
    tally.trace = lp.trace
    await lp.reset()
    await lp.run(3)
    lp.write(ADDR_N, n)
    locked = await lp.run_to_lock(SEARCH_BUDGET + 1200)
    tally.check(locked, f"{what}locked at N={n} first")
    await lp.run(100)
    return lp


def first(entries, test):
    return next((e for e in entries if test(e)), None)


async def dead_ring(dut, tally):
    """A ring that gives no DIV edge: the search fails and nothing hangs."""
    p = PARAMS["tt"]
    lp = Loop(dut, p)
    tally.trace = lp.trace
    lp.dead = True
    await lp.reset()
    budget = CONSTS["BIAS_SETTLE"] + CONSTS["SETTLE"] + CONSTS["DEAD"] + 16
    await lp.run(budget + 40, lambda e: e["state"] == STATES["FAILED"])
    start = first(lp.trace, lambda e: e["state"] == STATES["SEARCHING"])
    end = first(lp.trace, lambda e: e["state"] == STATES["FAILED"])
    tally.check(start is not None and end is not None, "dead ring: search started and failed")
    if end is None:
        return
    tally.log(f"dead ring: search failed at cycle {end['cycle']} (started {start['cycle']})")
    tally.check(end["cycle"] <= budget, f"dead ring: failed within {budget} cycles of reset")
    await lp.run(200)
    tally.check(all(e["state"] == STATES["FAILED"] for e in lp.since(end["cycle"])),
                "dead ring: stays failed, no hang or retry of its own")
    tally.check(not any(e["locked"] for e in lp.trace), "dead ring: never locked")
    st = lp.trace[-1]["status"]
    tally.check(st is not None and (st & 3) == 2, f"dead ring: status reads failed, not locked ({st})")
    e = lp.trace[-1]
    tally.check((e["vco_en"], e["cp_en"], e["vc_set"], e["c1_iso"]) == (1, 0, 1, 0),
                "dead ring: failed state holds the search's outputs, pump off")

    # Retry by rewriting N: the search runs and fails again
    mark = lp.cycle
    lp.write(ADDR_N, 20)
    await lp.run(budget + 40, lambda e: e["state"] == STATES["FAILED"] and e["cycle"] > mark + 3)
    tally.check(any(e["state"] == STATES["SEARCHING"] for e in lp.since(mark)),
                "dead ring: a rewrite of N retries the search")
    tally.check(lp.trace[-1]["state"] == STATES["FAILED"], "dead ring: the retry fails too")
    check_pins(tally, lp)


async def out_of_band(dut, tally, factor, n, kept):
    """A target outside every band: the search fails at the nearest end."""
    p = scaled(PARAMS["tt"], factor)
    ok, must_fail = expected(p, n)
    tally.check(must_fail is True, f"x{factor} N={n}: the plant puts the target outside every band")
    lp = Loop(dut, p)
    tally.trace = lp.trace
    await lp.reset()
    await lp.run(3)
    lp.write(ADDR_N, n)
    done = await lp.run(COLD_BUDGET, lambda e: e["state"] == STATES["FAILED"])
    tally.check(done, f"x{factor} N={n}: search failed within {COLD_BUDGET} cycles")
    tally.check(lp.trace[-1]["band"] == kept, f"x{factor} N={n}: band {lp.trace[-1]['band']} held, "
                f"the nearest end is {kept}")
    tally.check(not any(e["locked"] or e["state"] == STATES["TRACKING"] for e in lp.trace),
                f"x{factor} N={n}: loop never closed")
    await lp.run(4)
    st = lp.trace[-1]["status"]
    tally.check(st is not None and (st & 3) == 2, f"x{factor} N={n}: status reads failed ({st})")
    check_pins(tally, lp)


async def random_phase(dut, tally, params, n, label, seeds=6):
    """Searches from random DIV phases (fixed seeds): none fails while its ring runs."""
    ok, must_fail = expected(params, n)
    tally.check(must_fail is False, f"{label}: target inside a band by the plant")
    rng = random.Random(n)
    edges = []
    for seed in range(1, seeds + 1):
        lp = Loop(dut, params, seed=seed, draw_first_edge=True)
        await lp.reset()
        await lp.run(3 + rng.randrange(8))
        lp.write(ADDR_N, n)
        await lp.run(COLD_BUDGET + 40, lambda e: e["state"] in (STATES["CLOSING"], STATES["FAILED"]))
        end = lp.trace[-1]
        slowest = min(lp.plant.tab.f(c, params["vc_set_v"]) for c in {e["band"] for e in lp.trace
                                                                       if e["state"] == STATES["SEARCHING"]})
        # Time the first DIV edge from the release at half the period that releases the divider
        rel = first(lp.trace, lambda e: e["div_rstn"])
        div = first(lp.trace, lambda e: rel is not None and e["cycle"] >= rel["cycle"] and e["rise0"] is not None)
        edge_ns = None if div is None else ((div["cycle"] - rel["cycle"]) * T_PS * 1e-12 + div["rise0"]
                                            - T_PS * 0.5e-12) * 1e9
        edges.append(edge_ns)
        drawn = lp.plant.first_edge_cycles
        shown = "none" if edge_ns is None else f"{edge_ns:.3f} ns after release"
        tally.log(f"{label} seed {seed}: first DIV edge {shown} ({drawn:.2f} VCO cycles drawn), "
                  f"state {end['state']}, band {end['band']} at cycle {end['cycle']}, "
                  f"slowest DIV met {slowest / n / 1e6:.1f} MHz")
        tally.check(end["state"] == STATES["CLOSING"], f"{label} seed {seed}: search found a band")
        tally.check(end["band"] in ok, f"{label} seed {seed}: band {end['band']}, nearer of two {sorted(ok)}")
    tally.check(None not in edges and len({round(e, 3) for e in edges}) == len(edges),
                f"{label}: every seed's first DIV edge differs ({edges})")


async def div_stopped(dut, tally):
    """DIV stops while locked and PHERR stays low: lock is lost, the search runs and fails."""
    p = PARAMS["slow"]
    lp = await locked_at(dut, p, 20, tally, what="DIV stopped: ")
    band0 = lp.trace[-1]["band"]
    lp.dead = True
    lp.pherr_stuck = False
    mark = lp.cycle
    await lp.run(2 * W + 8, lambda e: not e["locked"])
    lost = first(lp.since(mark), lambda e: not e["locked"])
    delay = None if lost is None else lost["cycle"] - mark
    tally.check(delay is not None and delay <= 2 * W,
                f"DIV stopped: lock lost within two windows, {2 * W} cycles ({delay})")
    if lost is None:
        return
    budget = CONSTS["SETTLE"] + CONSTS["DEAD"] + 16
    await lp.run(budget + 40, lambda e: e["state"] == STATES["FAILED"])
    seg = lp.since(lost["cycle"])
    begin = first(seg, lambda e: e["state"] == STATES["SEARCHING"])
    end = first(seg, lambda e: e["state"] == STATES["FAILED"])
    tally.check(begin is not None, "DIV stopped: a search ran after the loss of lock")
    tally.check(end is not None and begin is not None and end["cycle"] - begin["cycle"] <= budget,
                f"DIV stopped: the search failed within {budget} cycles (dead ring)")
    tally.log(f"DIV stopped (slow N=20, band {band0}, PHERR held low): lock lost {delay} cycles after "
              f"the last DIV edge; search from cycle {begin and begin['cycle']} "
              f"{'failed at cycle ' + str(end['cycle']) if end else 'did not fail'}")
    await lp.run(20)
    tally.check(not any(e["locked"] for e in lp.since(lost["cycle"])), "DIV stopped: never locked again")
    st = lp.trace[-1]["status"]
    tally.check(st is not None and (st & 3) == 2, f"DIV stopped: status reads failed, not locked ({st})")
    check_pins(tally, lp)


async def loss_of_lock(dut, tally, disturb):
    """Disturb a locked loop: lock is lost, a full search runs and the loop locks again."""
    p = PARAMS["tt"]
    lp = await locked_at(dut, p, 20, tally, what=f"{disturb}: ")
    band0 = lp.trace[-1]["band"]
    if disturb == "kick":
        lp.plant.vctrl_v += 0.35
        lp.plant.vc1_v += 0.35
        after = p
    else:
        after = scaled(p, 1.06)
        lp.plant.tab = loop.Tables(model_params.check(after))
    mark = lp.cycle
    await lp.run(200, lambda e: not e["locked"])
    lost = lp.trace[-1]
    tally.check(not lost["locked"], f"{disturb}: loss of lock seen")
    tally.log(f"{disturb}: lock lost {lost['cycle'] - mark} cycles after the disturbance")
    await lp.run(SEARCH_BUDGET + 1200, lambda e: e["locked"])
    seg = lp.since(mark)
    tally.check(any(e["state"] == STATES["SEARCHING"] for e in seg), f"{disturb}: a full search ran")
    tally.check(all(e["locked"] == 0 for e in seg if e["state"] == STATES["SEARCHING"]),
                f"{disturb}: lock status clear during the search")
    ok, _ = expected(after, 20)
    band = searched_band(seg)
    tally.check(band in ok, f"{disturb}: re-search kept band {band}, nearer of two {sorted(ok)}")
    if disturb == "kick":
        tally.check(band == band0, f"{disturb}: re-search returned the same code {band0} ({band})")
    tally.check(int(dut.u_bandsearch.excluded.value) == 0, f"{disturb}: no code excluded")
    tally.check(lp.trace[-1]["locked"] == 1, f"{disturb}: locked again")
    check_pins(tally, lp)


async def n_up_down(dut, tally):
    """Each accepted change of N starts a full search with lock cleared until it ends."""
    p = PARAMS["tt"]
    lp = await locked_at(dut, p, 20, tally, what="N change: ")
    for n in (24, 16):
        mark = lp.cycle
        lp.write(ADDR_N, n)
        await lp.run(SEARCH_BUDGET + 1200, lambda e: e["locked"] and e["cycle"] > mark + 2)
        seg = lp.since(mark)
        begin = first(seg, lambda e: e["state"] == STATES["SEARCHING"])
        tally.check(begin is not None and begin["cycle"] <= mark + 2,
                    f"N {n}: search started at the write")
        end = first(seg, lambda e: e["state"] == STATES["CLOSING"])
        tally.check(end is not None and all(e["locked"] == 0 for e in seg[1:] if e["cycle"] <= end["cycle"]),
                    f"N {n}: lock clear from the write to the end of the search")
        ok, _ = expected(p, n)
        tally.check(searched_band(seg) in ok, f"N {n}: band {searched_band(seg)}, nearer of two {sorted(ok)}")
        tally.check(lp.trace[-1]["locked"] == 1 and lp.trace[-1]["n"] == n, f"N {n}: locked at the new N")
        await lp.run(50)

    # Rewrite the same N: no search
    mark = lp.cycle
    lp.write(ADDR_N, 16)
    await lp.run(20)
    tally.check(all(e["state"] == STATES["TRACKING"] and e["locked"] for e in lp.since(mark)),
                "N rewritten unchanged: no search, lock kept")
    check_pins(tally, lp)


async def n_refused(dut, tally):
    """N outside 16..24 is refused: the old N kept, the error bit set, no search."""
    p = PARAMS["tt"]
    lp = await locked_at(dut, p, 20, tally, what="N refused: ")
    for bad in (0, 15, 25, 31, 48):
        mark = lp.cycle
        lp.write(ADDR_N, bad)
        await lp.run(6)
        seg = lp.since(mark)
        tally.check(all(e["n"] == 20 for e in seg), f"N={bad}: N stays 20")
        st = seg[-1]["status"]
        tally.check(st is not None and (st & 4) == 4, f"N={bad}: error bit set ({st})")
        tally.check(all(e["state"] == STATES["TRACKING"] and e["locked"] for e in seg),
                    f"N={bad}: no search, lock kept")
    lp.write(ADDR_N, 20)
    await lp.run(4)
    st = lp.trace[-1]["status"]
    tally.check(st is not None and (st & 4) == 0, f"accepted N clears the error bit ({st})")
    check_pins(tally, lp)


async def standby_wake(dut, tally):
    """Standby powers down and holds the band; wake relocks without a search."""
    p = PARAMS["tt"]
    lp = await locked_at(dut, p, 20, tally, what="standby: ")
    band0 = lp.trace[-1]["band"]
    dut.standby.value = 1
    mark = lp.cycle
    await lp.run(5000)
    seg = lp.since(mark + 4)
    tally.check(all((e["vco_en"], e["cp_en"], e["div_rstn"], e["vc_set"], e["c1_iso"]) == (0, 0, 0, 0, 1)
                    for e in seg), "standby: ring and pump off, divider held, C1 isolated")
    tally.check(all(e["band"] == band0 and e["n"] == 20 for e in lp.since(mark)), "standby: band and N held")
    tally.check(all(e["locked"] == 0 for e in seg), "standby: lock status clear")
    st = seg[-1]["status"]
    tally.check(st is not None and (st & 8) == 8, f"standby: status reads standby ({st})")

    dut.standby.value = 0
    wake = lp.cycle
    await lp.run(1200, lambda e: e["locked"])
    seg = lp.since(wake)
    on = first(seg, lambda e: e["vco_en"])
    close = first(seg, lambda e: not e["c1_iso"])
    tally.check(on is not None and on["cycle"] <= wake + 4, "wake: ring enabled within 4 cycles")
    tally.check(on is not None and close is not None and close["cycle"] - on["cycle"] == CONSTS["WAKE"],
                f"wake: C1 reconnected {CONSTS['WAKE']} cycles after the ring")
    tally.check(close is not None and close["cp_en"] == 1 and close["div_rstn"] == 1 and
                all(e["cp_en"] == 0 and e["div_rstn"] == 0 for e in seg if e["cycle"] < close["cycle"]),
                "wake: pump and divider released together with C1")
    tally.check(not any(e["state"] == STATES["SEARCHING"] for e in seg) and
                all(e["band"] == band0 for e in seg), "wake: no search, band held")
    tally.check(seg[-1]["locked"] == 1, "wake: locked again")
    if close is not None and seg[-1]["locked"]:
        tally.log(f"wake: lock flag {seg[-1]['cycle'] - close['cycle']} cycles after release")
    check_pins(tally, lp)


async def pherr_burst(lp, tally, length, when):
    """Hold PHERR high for length cycles from two cycles on, changing `when` REF's edge; the first
    trace entry without lock since then, and the burst's first cycle."""
    tally.check(lp.trace[-1]["locked"], f"PHERR burst of {length} changing {when} the edge: locked before")
    mark = lp.cycle + 2
    for c in range(mark, mark + length):
        lp.pherr_forced[c] = True
    lp.pherr_mode = when
    await lp.run(length + 12, lambda e: not e["locked"])
    lp.pherr_mode = None
    return first(lp.since(mark), lambda e: not e["locked"]), mark


async def pherr_at_edges(dut, tally):
    """PHERR changing at REF's rising edge passes the two-flop synchroniser."""
    p = PARAMS["tt"]
    lp = Loop(dut, p, seed=5)
    tally.trace = lp.trace
    lp.pherr_at_rise = True
    await lp.reset()
    await lp.run(3)
    lp.write(ADDR_N, 20)
    tally.check(await lp.run_to_lock(SEARCH_BUDGET + 1200), "PHERR at edges: locked")
    await lp.run(100)

    # Keep lock through bursts of PHERR high shorter than L. Both edges of a burst change on one
    # side of REF's edge: a rise just before one edge and a fall just after another spans one
    # more sampling edge than the burst has periods.
    for length in (L - 1, 1):
        for when in ("before", "after"):
            lost, _ = await pherr_burst(lp, tally, length, when)
            tally.check(lost is None, f"PHERR burst of {length} changing {when} the edge: lock kept")
            await lp.run(20)

    # Lose lock on a burst of L, two synchroniser flops after the edge that first samples it
    for when, delays in (("before", (L + 2,)), ("with", (L + 2, L + 3)), ("after", (L + 3,))):
        lost, mark = await pherr_burst(lp, tally, L, when)
        delay = None if lost is None else lost["cycle"] - mark
        tally.log(f"PHERR burst of {L} changing {when} the edge: lock lost {delay} cycles after it began")
        tally.check(delay in delays, f"PHERR burst of {L} changing {when} the edge: lock lost "
                    f"{' or '.join(map(str, delays))} cycles after it began ({delay})")
        tally.check(await lp.run_to_lock(SEARCH_BUDGET + 1200), "PHERR at edges: locked again after the burst")
        await lp.run(60)
    check_pins(tally, lp)


async def band_override(dut, tally):
    """The band override counts its code at VC_SET and closes the loop on it without a search; the
    pump code follows the count, as after a search."""
    p = PARAMS["tt"]
    lp = await locked_at(dut, p, 20, tally, what="override: ")
    band0 = lp.trace[-1]["band"]
    for code in (band0, band0 + 1):
        mark = lp.cycle
        lp.write(ADDR_OVERRIDE, 0x10 | code)
        await lp.run(PRESET_BUDGET, lambda e: e["state"] == STATES["TRACKING"] and e["cycle"] > mark + 2)
        await lp.run(2)
        seg = lp.since(mark)
        tally.check(not any(e["state"] == STATES["SEARCHING"] for e in seg) and seg[-1]["band"] == code
                    and seg[-1]["state"] == STATES["TRACKING"], f"override {code}: closed on it, no search")
        want = loop.logic_pump_code(p, code, 20)
        tally.check(seg[-1]["pump"] == want, f"override {code}: pump code {seg[-1]['pump']}, the model's "
                    f"{want} for the band's count at VC_SET")
    mark = lp.cycle
    lp.write(ADDR_OVERRIDE, band0 + 1)
    await lp.run(SEARCH_BUDGET + 1200, lambda e: e["locked"] and e["cycle"] > mark + 2)
    seg = lp.since(mark)
    ok, _ = expected(p, 20)
    tally.check(any(e["state"] == STATES["SEARCHING"] for e in seg) and searched_band(seg) in ok
                and seg[-1]["locked"], "override off: a search runs and locks")
    check_pins(tally, lp)


async def lock_timeout(dut, tally):
    """A loop that cannot lock excludes its code, searches again and fails in the end."""
    p = copy.deepcopy(PARAMS["tt"])
    p["pump"]["i_up_a"] = [1e-12 for _ in p["pump"]["i_up_a"]]
    p["pump"]["i_dn_a"] = [1e-12 for _ in p["pump"]["i_dn_a"]]
    lp = Loop(dut, p)
    tally.trace = lp.trace
    await lp.reset()
    await lp.run(3)
    lp.write(ADDR_N, 20)
    rounds = 8
    await lp.run(rounds * (SEARCH_BUDGET + CONSTS["LOCK_TIMEOUT"] + 20),
                 lambda e: e["state"] == STATES["FAILED"])
    closes = [e for a, e in zip(lp.trace, lp.trace[1:])
              if e["state"] == STATES["CLOSING"] and a["state"] != STATES["CLOSING"]]
    bands = [e["band"] for e in closes]
    tally.log(f"lock time-out: closed on bands {bands}, then state {lp.trace[-1]['state']}")
    tally.check(len(bands) >= 2 and len(set(bands)) == len(bands),
                "lock time-out: each retry closes on a new code")
    tally.check(not any(e["locked"] for e in lp.trace), "lock time-out: never reported locked")
    tally.check(lp.trace[-1]["state"] == STATES["FAILED"], "lock time-out: search failed in the end, no hang")
    excl = int(dut.u_bandsearch.excluded.value)
    tally.check(all(excl >> b & 1 for b in bands),
                f"lock time-out: every code closed on is excluded ({excl:#06x})")
    if len(closes) >= 2:
        gap = closes[1]["cycle"] - closes[0]["cycle"]
        tally.check(gap >= CONSTS["LOCK_TIMEOUT"], f"lock time-out: {gap} cycles between closes")
    lp.write(ADDR_N, 24)
    await lp.run(4)
    tally.check(int(dut.u_bandsearch.excluded.value) == 0 and lp.trace[-1]["state"] == STATES["SEARCHING"],
                "lock time-out: a new N forgives the codes and searches")


# Pump codes worked by hand from the table, W = 64: (N, band, count, code, why)
PUMP_BY_HAND = [
    (20, 6, 64, 1, "8 N count = 10240 in [T1 W, T2 W) = [9216, 11072)"),
    (20, 3, 64, 3, "10240 under T0 W = 11008"),
    (20, 10, 64, 0, "10240 at or over T2 W = 8640"),
    (20, 5, 58, 2, "9280 = T0 W"),
    (20, 5, 57, 3, "9120 = T0 W - 160"),
    (23, 3, 64, 1, "11776 = T1 W"),
    (23, 3, 63, 2, "11592 under T1 W = 11776"),
    (24, 11, 43, 0, "8256 = T2 W"),
    (24, 11, 42, 1, "8064 under T2 W = 8256"),
    (16, 0, 255, 0, "the saturated count: 32640 over T2 W = 17792"),
    (20, 7, 0, 3, "no edge counted: under every threshold"),
]


async def pump_table(dut, tally):
    """Every N and every band forced by the override: each override counts its band at VC_SET and
    PUMP is the model's code of N, band and that count; the count is the plant's floor or ceiling."""
    p = PARAMS["tt"]
    lp = Loop(dut, p)
    tally.trace = lp.trace
    await lp.reset()
    await lp.run(3)
    lp.write(ADDR_OVERRIDE, 0x10)
    await lp.run(CONSTS["BIAS_SETTLE"] + PRESET_BUDGET, lambda e: e["state"] == STATES["TRACKING"])
    tally.check(lp.trace[-1]["state"] == STATES["TRACKING"], "pump table: bias settled, override closed")
    lp.read_addr = ADDR_STATE
    tab = loop.Tables(model_params.check(p))
    for n in (16, 20, 24):
        lp.write(ADDR_N, n)
        wrong, garbled, off = [], [], []
        codes = []
        for band in range(16):
            mark = lp.cycle
            lp.write(ADDR_OVERRIDE, 0x10 | band)
            await lp.run(PRESET_BUDGET, lambda e: e["state"] == STATES["TRACKING"] and e["cycle"] > mark + 2)
            await lp.run(2)
            e = lp.trace[-1]
            count = e["band_count"]
            want = bandsearch.pump_code(n, band, count, W)
            codes.append(str(e["pump"]))
            if (e["n"], e["band"], e["state"]) != (n, band, STATES["TRACKING"]) or e["pump"] != want:
                wrong.append(f"band {band}: read {e['pump']} at N={e['n']} band {e['band']} count {count}, "
                             f"model {want}")
            exact = W * float(tab.f(band, p["vc_set_v"])) / (n * p["f_ref_hz"])
            if not math.floor(exact) - 1 <= count <= math.ceil(exact) + 1:
                off.append(f"band {band}: count {count} against {exact:.2f}")
            addr, rdata = e["read"]
            if addr != ADDR_STATE or rdata is None or rdata != (e["pump"] << 4 | e["state"]):
                garbled.append(f"band {band}: {rdata!r} at address {addr}")
        tally.log(f"pump table: N={n}, codes for bands 0..15: {''.join(codes)}")
        tally.check(not wrong, f"pump table N={n}: PUMP is the model's code of the count in all 16 bands {wrong[:3]}")
        tally.check(not off, f"pump table N={n}: each count within one edge of the plant's {off[:3]}")
        tally.check(not garbled, f"pump table N={n}: STATE reads {{00, PUMP, state}} {garbled[:3]}")
    for n, band, count, code, why in PUMP_BY_HAND:
        tally.check(bandsearch.pump_code(n, band, count, W) == code,
                    f"pump N={n} band {band} count {count}: code {code} ({why}); model "
                    f"{bandsearch.pump_code(n, band, count, W)}")
    check_pins(tally, lp)


def cases():
    """Every case: (name, coroutine function)."""
    out = []
    for corner in PARAMS:
        for n in (16, 20, 24):
            out.append((f"cold_lock_{corner}_n{n}", lambda d, t, c=corner, n=n: cold_lock(d, c, n, t)))
    # A short count lets the code under the target pass at these two (model, same plant)
    out += [
        ("cold_lock_repair", lambda d, t: cold_lock_repair(d, t)),
        ("last_step_lean", last_step_lean),
    ]
    out += [
        ("dead_ring", dead_ring),
        ("bands_too_slow", lambda d, t: out_of_band(d, t, 0.6, 24, 0)),
        ("bands_too_fast", lambda d, t: out_of_band(d, t, 1.8, 16, 15)),
        # Every count of this search runs DIV at 15.8 to 29 MHz: the ring is never called dead
        ("bands_far_too_slow", lambda d, t: out_of_band(d, t, 0.45, 24, 0)),
        ("slow_n24_random_phase", lambda d, t: random_phase(d, t, PARAMS["slow"], 24, "slow N=24")),
        # Scale the bands so the first trial, code 8, divides down to the design review's 24.2 MHz (R25)
        ("div_24mhz_random_phase", lambda d, t: random_phase(d, t, R25_PARAMS, 24, "DIV 24.2 MHz N=24")),
        ("div_stopped_pherr_low", div_stopped),
        ("loss_of_lock_kick", lambda d, t: loss_of_lock(d, t, "kick")),
        ("loss_of_lock_jump", lambda d, t: loss_of_lock(d, t, "jump")),
        ("n_up_down", n_up_down),
        ("n_refused", n_refused),
        ("standby_wake", standby_wake),
        ("pherr_at_ref_edges", pherr_at_edges),
        ("band_override", band_override),
        ("lock_timeout", lock_timeout),
        ("pump_table", pump_table),
    ]
    return out


@cocotb.test()
async def all_cases(dut):
    """Run every case in turn; each records its own counted checks."""
    only = os.environ.get("LOGIC_CASES")
    plan = [(name, fn) for name, fn in cases() if not only or name in only.split(",")]
    record({"plan": [name for name, _ in plan]})
    for name, fn in plan:
        tally = Tally(name, log=dut._log.info)
        dut._log.info(f"case {name}: start")
        try:
            await fn(dut, tally)
        except Exception as e:  # a crash is recorded and the other cases still run
            tally.crashed = f"{type(e).__name__}: {e}"
            dut._log.error(f"case {name} crashed: {tally.crashed}")
        record(tally.record())
        if os.environ.get("LOGIC_TRACE"):
            with open(os.path.join(os.environ["LOGIC_TRACE"], f"{name}.json"), "w") as f:
                json.dump(getattr(tally, "trace", []), f)
        dut._log.info(f"case {name}: {tally.checks} checks, {tally.failures} failed")
