"""Band search and lock sequence."""
import math
import numbers
import os
import re

NAMES = ("W", "W_FIRST", "W_COARSE", "SETTLE", "DEAD", "FAIL_TOL", "SLOWER_BY", "K", "L",
         "COUNT_LATE", "LOCK_TIMEOUT", "BIAS_SETTLE", "WAKE")
OPTIONAL = {"COUNT_BITS": 8, "ACTIVITY_BIT": 2}
PKG = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "ctrl_pkg.sv")
N_CODES = 16
N_MIN, N_MAX = 16, 24
MEASURE = 7          # the search's step that counts a loaded code (band override)
RESET_SYNC = 2       # REF edges before the reset synchroniser releases the logic

_PARAM = re.compile(r"\blocalparam\s+int(?:\s+unsigned)?\s+(\w+)\s*=\s*([^;]*);")
_VALUE = re.compile(r"(?:\d*'[sS]?[dD])?\s*([0-9][0-9_]*)")


class ConstantsError(ValueError):
    """A missing or unreadable constant of the logic."""


def parse_constants(text, where="ctrl_pkg"):
    """Constants from `localparam int NAME = VALUE;` lines."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = {name: value.strip() for name, value in _PARAM.findall(text)}
    out = {}
    for name in NAMES + tuple(OPTIONAL):
        if name not in found:
            if name in OPTIONAL:
                continue
            raise ConstantsError(f"{where}: constant {name} is missing")
        m = _VALUE.fullmatch(found[name])
        if not m:
            raise ConstantsError(f"{where}: constant {name} = {found[name]!r} is not a plain integer")
        out[name] = int(m.group(1).replace("_", ""))
    return out


def read_constants(path=PKG):
    """Constants of the logic's package file."""
    if not os.path.isfile(path):
        raise ConstantsError(f"{path}: no such file")
    with open(path) as f:
        return parse_constants(f.read(), path)


# Pump-current code thresholds {T0, T1, T2} on 8 f/f_REF, one triple a band: s = f/f_ref(band) = 0.87,
# 0.93, 1.12, f the band's frequency at VC_SET and f_ref(band) the same at the typical corner (model
# bench, the drawn ring's extraction). The logic reads f from the band's count over W at VC_SET.
PUMP_T = [
    (216, 231, 278), (201, 215, 259), (183, 196, 236), (172, 184, 222),
    (154, 164, 198), (145, 155, 186), (134, 144, 173), (128, 137, 164),
    (117, 125, 151), (111, 119, 143), (105, 112, 135), (101, 108, 129),
    (94, 101, 121), (90, 97, 116), (86, 92, 111), (83, 89, 107),
]
PUMP_RESET = 1       # the typical code, x1.00 of the pump's current


def pump_code_8n(n8, band):
    """Pump-current code from 8 f/f_REF at VC_SET: 3 for a ring slow against its typical self, down
    to 0 for a fast one."""
    if isinstance(n8, bool) or not isinstance(n8, numbers.Integral) or n8 < 0:
        raise ValueError(f"8N = {n8!r} refused: not a non-negative integer")
    if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < N_CODES:
        raise ValueError(f"band {band!r} refused: not an integer in 0..{N_CODES - 1}")
    t0, t1, t2 = PUMP_T[band]
    if n8 < t0:
        return 3
    if n8 < t1:
        return 2
    if n8 < t2:
        return 1
    return 0


def pump_code(n, band, count, w=64):
    """Pump-current code the logic sets at modulus N in a band that counted `count` DIV edges over
    w REF cycles at VC_SET: 8 N count against T w, as the logic compares them."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or not N_MIN <= n <= N_MAX:
        raise ValueError(f"N = {n!r} refused: not an integer in {N_MIN}..{N_MAX}")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
        raise ValueError(f"count = {count!r} refused: not a non-negative integer")
    if isinstance(w, bool) or not isinstance(w, numbers.Integral) or w <= 0:
        raise ValueError(f"window {w!r} refused: not a positive integer")
    if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < N_CODES:
        raise ValueError(f"band {band!r} refused: not an integer in 0..{N_CODES - 1}")
    t0, t1, t2 = PUMP_T[band]
    speed = 8 * n * count
    if speed < t0 * w:
        return 3
    if speed < t1 * w:
        return 2
    if speed < t2 * w:
        return 1
    return 0


def count_at(f_vco, n, f_ref, w=64, bits=8):
    """DIV edges a count over w REF cycles holds with the ring at f_vco and the divider at N: the
    floor of w f_vco / (N f_ref), saturating as the logic's counter does."""
    return min(int(math.floor(w * f_vco / (n * f_ref))), (1 << bits) - 1)


# Analog controls of each sequencer state: vco_en, cp_en, vc_set, c1_iso, div_rstn.
CONTROLS = {
    "SEARCHING": (1, 0, 1, 0, 1), "PRESETTING": (1, 0, 1, 0, 1), "FAILED": (1, 0, 1, 0, 1),
    "CLOSING": (1, 1, 0, 0, 0), "TRACKING": (1, 1, 0, 0, 1),
    "ASLEEP": (0, 0, 0, 1, 0), "WAKING": (1, 0, 0, 1, 0), "BIASING": (0, 0, 1, 0, 0),
}


class Controller:
    """The logic, one REF period a clock: sequencer, search, lock detector, DIV counter."""

    def __init__(self, n, consts=None, override=None):
        c = dict(consts) if consts is not None else read_constants()
        for name in NAMES:
            if name not in c:
                raise ConstantsError(f"constant {name} is missing")
        for name, val in OPTIONAL.items():
            c.setdefault(name, val)
        if c["SETTLE"] < 4:
            raise ConstantsError(f"SETTLE = {c['SETTLE']}: the search's start and arm take 4 of its cycles")
        if not 1 < c["W_FIRST"] <= c["W_COARSE"] <= c["W"]:
            raise ConstantsError("count windows out of order: 1 < W_FIRST <= W_COARSE <= W")
        self.c = c
        if not N_MIN <= n <= N_MAX:
            raise ValueError(f"N = {n} refused: outside {N_MIN}..{N_MAX}")
        # Registers
        self.n, self.n_error = n, False
        self.override = override is not None
        self.override_code = override or 0
        self.override_written = False
        self.standby = False                    # the STANDBY pin
        self.log = []                           # (code, count) of every judged count, in order
        self._write = None
        self._hold = RESET_SYNC
        # Sequencer
        self.state, self.timer = "BIASING", c["BIAS_SETTLE"] - 1
        self.override_prev = self.band_valid = self.after_search = self.failed = False
        self.stb_meta = self.stb_q = False
        self.controls = CONTROLS["BIASING"]
        self.pump = PUMP_RESET
        # Search
        self.s_state, self.step, self.code, self.band = "IDLE", 0, 0, 0
        self.excluded = set()
        self.settle = self.quiet = self.result = self.saved = 0
        self.found = self.s_failed = self.s_count_start = False
        self.s_span = c["W"]
        self.saved_count = self.band_count = 0
        self.counted = False
        # Lock detector
        self.pherr_meta = self.pherr_q = False
        self.run_low = self.run_high = self.l_quiet = self.waited = 0
        self.locked = self.lost = self.monitoring = self.l_count_start = False
        # DIV counter, REF side and DIV side
        self.d_state, self.gate, self.window, self.ack_seen = "IDLE", False, 0, False
        self.length = c["W"]
        self.done, self.count = False, 0
        self.ack_meta = self.ack_q = self.act_meta = self.act_q = self.act_d = False
        self.g_meta = self.g_sync = self.g_last = False
        self.div_count = self.div_activity = 0

    @property
    def search_failed(self):
        return self.failed

    # Register writes, taken at the next clock
    def write_n(self, n):
        """Write N; a value outside 16..24 is refused (old N kept, error set)."""
        self._write = ("n", n)
        return N_MIN <= n <= N_MAX

    def write_override(self, enable, code):
        self._write = ("override", bool(enable), code)

    def outputs(self):
        """Logic outputs for the coming period (DIV_RSTN as it stands after REF's falling edge)."""
        vco_en, cp_en, vc_set, c1_iso, div_rstn = self.controls
        return dict(vco_en=vco_en, cp_en=cp_en, div_rstn=div_rstn, vc_set=vc_set, c1_iso=c1_iso,
                    pump=self.pump)

    def clock(self, div_edges, pherr):
        """The REF edge that ends a period, given its DIV rising edges and PHERR."""
        c = self.c
        W = c["W"]
        if self._hold > 0:
            self._hold -= 1
            return
        # Count on the DIV side during the period.
        for _ in range(div_edges):
            if self.g_sync:
                self.div_count = 1 if not self.g_last else min(self.div_count + 1,
                                                               (1 << c["COUNT_BITS"]) - 1)
            self.g_last, self.g_sync, self.g_meta = self.g_sync, self.g_meta, self.gate
            self.div_activity = (self.div_activity + 1) % (2 << c["ACTIVITY_BIT"])

        # Settle the combinational logic from the registers.
        wr, self._write = self._write, None
        n_valid = wr is not None and wr[0] == "n" and N_MIN <= wr[1] <= N_MAX
        n_changed = n_valid and (wr[1] != self.n or self.failed)
        alive = self.act_q != self.act_d
        busy = self.d_state != "IDLE"
        run_low_done = not self.pherr_q and self.run_low == c["K"] - 1
        run_high_done = self.pherr_q and self.run_high == c["L"] - 1
        count_off = self.done and self.monitoring and not W - 1 <= self.count <= W + 1
        count_late = self.monitoring and not self.done and self.waited == W + c["COUNT_LATE"] - 1
        stopped = not alive and self.l_quiet == c["DEAD"] - 1
        override_event = self.override_written and (self.override or self.override_prev)
        timeout = self.state == "TRACKING" and not self.locked and self.timer == 0
        st, sd = self.state, self._next_state(timeout)
        restart = False
        if st not in ("BIASING", "ASLEEP"):
            if n_changed or override_event:
                sd = "PRESETTING" if self.override else "SEARCHING"
                restart = sd == st
            if self.stb_q:
                sd = "ASLEEP"
        enter = sd != st or restart
        search_start = enter and sd == "SEARCHING"
        search_abort = st in ("SEARCHING", "PRESETTING") and sd not in ("SEARCHING", "PRESETTING") \
            and not self.found and not self.s_failed
        band_load = enter and sd == "PRESETTING"
        band_exclude = timeout and self.after_search and not self.override
        lock_enable = sd == "TRACKING"
        counts = (self.done, self.count, alive, busy)
        start = self.s_count_start or self.l_count_start
        span = self.s_span if self.s_count_start else W
        locked = self.locked
        pump = pump_code(self.n, self.band, self.band_count, W) if self.counted else self.pump

        # Clock every block.
        self._search_edge(search_start, search_abort, band_load, band_exclude, n_changed, counts)
        self._lockdet_edge(lock_enable, pherr, run_low_done, run_high_done,
                           (count_off, count_late, stopped), counts)
        self._divcount_edge(start, span, enter)
        self._seq_edge(st, sd, enter, timeout, locked, n_changed or override_event, n_changed)
        self._regs_edge(wr, n_valid)
        self.pump = pump

    def _next_state(self, timeout):
        st, t = self.state, self.timer
        if st == "BIASING" and t == 0:
            return "ASLEEP" if self.stb_q else "PRESETTING" if self.override else "SEARCHING"
        if st == "SEARCHING":
            return "CLOSING" if self.found else "FAILED" if self.s_failed else st
        if st == "PRESETTING" and (self.found or self.s_failed):
            return "CLOSING"
        if st == "CLOSING":
            return "TRACKING"
        if st == "TRACKING" and not self.override and (self.lost or timeout):
            return "SEARCHING"
        if st == "ASLEEP" and not self.stb_q:
            if self.band_valid:
                return "WAKING"
            return "FAILED" if self.failed else "PRESETTING" if self.override else "SEARCHING"
        if st == "WAKING" and t == 0:
            return "TRACKING"
        return st

    def span(self, step):
        """Count window of a search step: short for the first binary steps, W from bit 0 on."""
        c = self.c
        return c["W_FIRST"] if step == 0 else c["W_COARSE"] if step < 3 else c["W"]

    def _search_edge(self, start, abort, load, exclude, forgive, counts):
        c, W = self.c, self.c["W"]
        done, count, alive, _ = counts
        barred = W + c["FAIL_TOL"] + 1
        excluded_now = set(self.excluded)
        if forgive:
            self.excluded = set()
        elif exclude:
            self.excluded.add(self.band)
        self.s_count_start = self.found = self.s_failed = self.counted = False
        if start:
            self.step, self.code, self.band, self.s_state = 0, 0, 8, "TRY"
            return
        if abort:
            self.s_state = "IDLE"
            return
        if load:
            # Count the loaded code at VC_SET: the pump code follows its count.
            self.band, self.step, self.s_state = self.override_code, MEASURE, "TRY"
            return
        s = self.s_state
        # Judge a finished count, or an excluded code at once (a loaded code is counted).
        if s == "TRY" and self.band in excluded_now and self.step != MEASURE:
            self.result = barred
            self._judge(abs(self.result - W))
        elif s == "COUNTING" and done:
            self.result = count
            self._judge(abs(self.result - W))
        elif s == "TRY":
            # Open the gate SETTLE cycles after the band changes (TRY, start, IDLE, ARM take four).
            self.settle, self.s_state = c["SETTLE"] - 4, "SETTLING"
        elif s == "SETTLING":
            if self.settle == 0:
                self.s_count_start, self.quiet, self.s_state = True, 0, "COUNTING"
                self.s_span = self.span(self.step)
            else:
                self.settle -= 1
        elif s == "COUNTING":
            if alive:
                self.quiet = 0
            elif self.quiet == c["DEAD"] - 1:
                self.s_failed, self.s_state = True, "IDLE"
            else:
                self.quiet += 1

    def _judge(self, error):
        tol = self.c["FAIL_TOL"]
        self.log.append((self.band, self.result))
        self.s_state = "TRY"
        # At or above the step's target: the count reached its window.
        fast = self.result >= self.span(self.step)
        if self.step == MEASURE:
            # Keep the loaded code's count.
            self.band_count, self.counted = self.result, True
            self._verdict(True)
        elif self.step < 3:
            # Keep a trial at or above the target.
            if fast:
                self.code = self.band
            self.band = (self.band if fast else self.code) | (8 >> (self.step + 1))
            self.step += 1
        elif self.step == 3:
            # Keep the last trial and count the next slower code, or count the kept code.
            self.saved, self.saved_count = error, self.result
            if fast:
                self.code = self.band
                if self.band == N_CODES - 1:
                    self.band_count, self.counted = self.result, error <= tol
                    self._verdict(error <= tol)
                else:
                    self.band, self.step = self.band + 1, 5
            else:
                self.band, self.step = self.code, 4
        elif self.step == 4 and not fast and self.code > 0:
            # A short count let this code pass: compare it with the next faster one.
            self.saved, self.saved_count = error, self.result
            self.band, self.step = self.code - 1, 6
        else:
            # Settle the pair: the slower code only when nearer by more than SLOWER_BY counts.
            err_fast, err_slow, count_fast, count_slow, code_fast = {
                4: (error, self.saved, self.result, self.saved_count, self.code),
                5: (self.saved, error, self.saved_count, self.result, self.code),
                6: (error, self.saved, self.result, self.saved_count, self.code - 1)}[self.step]
            slower = err_slow + self.c["SLOWER_BY"] < err_fast
            self.band = code_fast + 1 if slower else code_fast
            ok = (err_slow if slower else err_fast) <= tol
            self.band_count, self.counted = (count_slow if slower else count_fast), ok
            self._verdict(ok)

    def _verdict(self, ok):
        self.found, self.s_failed, self.s_state = ok, not ok, "IDLE"

    def _lockdet_edge(self, enable, pherr, low_done, high_done, offs, counts):
        count_off, count_late, stopped = offs
        done, _, alive, busy = counts
        pherr_q = self.pherr_q
        self.pherr_q, self.pherr_meta = self.pherr_meta, bool(pherr)
        self.lost, start = False, False
        if not enable:
            self.run_low = self.run_high = self.l_quiet = 0
            self.locked = self.monitoring = False
            self.l_count_start = False
            return
        locked, monitoring = self.locked, self.monitoring
        self.run_low = 0 if pherr_q else (self.run_low if low_done else self.run_low + 1)
        self.run_high = (self.run_high if high_done else self.run_high + 1) if pherr_q else 0
        self.l_quiet = 0 if alive else (self.l_quiet if stopped else self.l_quiet + 1)
        # Lock only on a running DIV; lose it on PHERR, a count off W or late, or DIV stopped.
        if not locked:
            if low_done and not stopped:
                self.locked = True
        elif high_done or count_off or count_late or stopped:
            self.locked, self.lost, self.run_low = False, True, 0
        # Check the DIV count once a window while locked.
        if done or count_late:
            self.monitoring = False
        if locked and not busy and not monitoring and not self.l_count_start:
            start, self.monitoring, self.waited = True, True, 0
        elif monitoring:
            self.waited += 1
        self.l_count_start = start

    def _divcount_edge(self, start, span, clear):
        c = self.c
        ack = self.ack_q
        self.done = False
        if clear:
            self.d_state, self.gate = "IDLE", False
        elif self.d_state == "IDLE":
            if start:
                self.d_state, self.length = "ARM", span
        elif self.d_state == "ARM":
            if not ack:
                self.d_state, self.gate, self.window, self.ack_seen = "GATE", True, self.length - 1, False
        elif self.d_state == "GATE":
            if ack:
                self.ack_seen = True
            if self.window == 0:
                self.d_state, self.gate = "DRAIN", False
            else:
                self.window -= 1
        elif self.d_state == "DRAIN":
            if ack:
                self.ack_seen = True
            elif self.ack_seen:
                self.d_state, self.count, self.done = "IDLE", self.div_count, True
        # Return the handshake and the activity bit through two flops.
        self.ack_q, self.ack_meta = self.ack_meta, self.g_last
        self.act_d = self.act_q
        self.act_q, self.act_meta = self.act_meta, bool(self.div_activity >> c["ACTIVITY_BIT"] & 1)

    def _seq_edge(self, st, sd, enter, timeout, locked, rewritten, n_changed):
        c = self.c
        self.state, self.override_prev = sd, self.override
        if enter:
            self.timer = {"WAKING": c["WAKE"] - 1,
                          "TRACKING": c["LOCK_TIMEOUT"] - 1}.get(sd, 0)
        elif st == "TRACKING" and (locked or timeout):
            self.timer = c["LOCK_TIMEOUT"] - 1
        elif self.timer:
            self.timer -= 1
        if enter and sd == "CLOSING":
            self.band_valid, self.after_search = True, st == "SEARCHING"
        if enter and sd == "WAKING":
            self.after_search = False
        if enter and sd in ("SEARCHING", "FAILED", "PRESETTING"):
            self.band_valid = False
        if st == "ASLEEP" and rewritten:
            self.band_valid = False
        if enter and sd == "FAILED":
            self.failed = True
        elif enter and sd in ("SEARCHING", "PRESETTING"):
            self.failed = False
        elif st == "ASLEEP" and n_changed:
            self.failed = False
        self.controls = CONTROLS[sd]
        self.stb_q, self.stb_meta = self.stb_meta, bool(self.standby)

    def _regs_edge(self, wr, n_valid):
        self.override_written = False
        if wr is None:
            return
        if wr[0] == "n":
            if n_valid:
                self.n, self.n_error = wr[1], False
            else:
                self.n_error = True
        else:
            self.override, self.override_code, self.override_written = wr[1], wr[2], True

    @property
    def error(self):
        return self.n_error
