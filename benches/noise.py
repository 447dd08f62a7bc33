"""Noise bench."""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import measure as m  # noqa: E402
sys.path.insert(0, HERE)
import blocks  # noqa: E402
from blocks import pump_lines  # noqa: E402
sys.path.append(os.path.dirname(HERE))
from model.loop import Tables  # noqa: E402

K_B = 1.380649e-23
STEPS_PER_CYCLE = 200          # trap steps a VCO cycle in the kick transient
SETTLE_CYCLES = 40             # ring cycles before the first kick: the bias settles
KICK_SPACING = 4               # ring cycles from one kick to the next
KICKS_PER_NODE = 8             # phases a stage node is kicked at
KICK_Q = 1.0e-15               # charge of a full kick (about 1% of a node's swing charge)
GRAD_CYCLES = 10               # ring cycles before the gradient's frequency is read
GRAD_DV = 3e-3                 # step on a mirror line for the gradient
NOISE_POINTS = 24              # bias points of the cycle for the held-node .noise
F_WHITE = 1e6                  # where device thermal noise is read (flicker taken out)
F_FLICKER = (1e3, 1e5)         # where device flicker is read, and its slope between
F_FILTER_CHECK = (1e4, 1e5)    # where the filter's .noise is flat and compared with 4kTR
FILTER_FIT_HZ = (1e3, 50e6)    # where the filter's admittance is read for R, C1 and C2
FILTER_RB = 1e8                # the filter deck's DC path to its VCTRL source
FILTER_TOLERANCE = 0.02
MID = 0.5                      # trip points are taken at half the supply


class NoiseBenchError(RuntimeError):
    """A deck that failed, or a measurement that can't be trusted."""


def say(msg):
    print(f"noise: {msg}", flush=True)


def read_raw(path):
    """Vectors of the one plot in an ngspice ASCII raw file, by name."""
    if not os.path.isfile(path):
        raise NoiseBenchError(f"{path}: no raw file")
    lines = open(path).read().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise NoiseBenchError(f"{path}: not an ngspice ASCII raw file") from None
    names = [lines[iv + 1 + k].split()[1] for k in range(nvar)]
    nums = []
    for l in lines[ival + 1:]:
        for tok in l.split():
            if re.fullmatch(r"\d+", tok) and len(nums) % nvar == 0:
                continue                              # point index
            nums.append(float(tok))
    if len(nums) != nvar * npts:
        raise NoiseBenchError(f"{path}: {len(nums)} values, expected {nvar * npts}")
    data = np.array(nums).reshape(npts, nvar)
    return {n: data[:, k] for k, n in enumerate(names)}


def run_deck(workdir, name, lines):
    """Write and run one deck; raise on any error. Returns the log text."""
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    t0 = time.time()
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT,
                            cwd=workdir).returncode
    text = open(log).read()
    bad = re.search(r"^\s*(Error|error)\b.*$|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|not available", text, re.M)
    if rc != 0 or bad:
        tail = "\n".join(text.splitlines()[-12:])
        raise NoiseBenchError(f"ngspice failed on {name}.sp ({bad.group(0) if bad else rc}); "
                              f"see {log}:\n{tail}")
    say(f"{name}: {time.time() - t0:.1f} s")
    return text


def subckt_body(text, cell):
    """The lines of one subcircuit, .subckt to .ends."""
    out, inside = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == cell:
            inside = True
        if inside:
            out.append(line)
            if low.startswith(".ends"):
                return out
    raise NoiseBenchError(f"subcircuit {cell} not in the netlist")


def expose(text, cell, nodes, new_name):
    """The subcircuit `cell` renamed, with internal nodes added to its ports."""
    body = subckt_body(text, cell)
    head = []
    k = 0
    while True:
        head.append(body[k])
        if k + 1 >= len(body) or not body[k + 1].lstrip().startswith("+"):
            break
        k += 1
    ports = " ".join(h.lstrip("+").strip() for h in head).split()[2:]
    twice = [n for n in nodes if n.lower() in (p.lower() for p in ports)]
    if twice:
        raise NoiseBenchError(f"{cell}: {', '.join(twice)} already a port")
    rest = body[k + 1:]
    return [f".subckt {new_name} {' '.join(ports + nodes)}"] + rest


def subckts(text):
    """Every subcircuit of a netlist: name -> (ports, element lines), continuations joined."""
    out, cur, name = {}, None, None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        f = line.split()
        low = f[0].lower()
        if low == ".subckt":
            name, cur = f[1].lower(), []
            out[name] = ([p.lower() for p in f[2:] if "=" not in p], cur)
        elif low == ".ends":
            cur = None
        elif cur is not None:
            cur.append(f)
    return out


def flat_devices(text, cell):
    """The kit devices under `cell`, flattened: (path, model, nets, parameters).

    Paths are the instance names below the cell joined by dots, as ngspice names noise
    sources (xb1.xs0 in the schematic, x17 in a flat extraction); inner nets of a nested
    instance get its path as a prefix.
    """
    subs = subckts(text)
    if cell not in subs:
        raise NoiseBenchError(f"subcircuit {cell} not in the netlist")
    out = []

    def walk(name, prefix, netmap):
        ports, body = subs[name]
        for f in body:
            if not f[0].lower().startswith("x"):
                continue
            head = [t for t in f[1:] if "=" not in t]
            model, nets = head[-1].lower(), [t.lower() for t in head[:-1]]
            nets = [netmap.get(n, n if n in ("vdd", "vss") or not prefix else prefix + n) for n in nets]
            path = prefix + f[0].lower()
            if model in subs:
                sub_ports = subs[model][0]
                walk(model, path + ".", dict(zip(sub_ports, nets)))
            elif model.startswith("sky130_fd_pr__"):
                out.append((path, model, nets, " ".join(t for t in f[1:] if "=" in t)))

    walk(cell, "", {p: p for p in subs[cell][0]})
    return out


def stage_one(devs):
    """Stage 1's devices: every transistor with a drain or source on P1, N1, Q1 or on a bank
    plate that hangs from N1."""
    nodes = {"p1", "n1", "q1"}
    nodes |= {n for _, model, nets, _ in devs if "cap_mim" in model and nets[0] in nodes for n in nets}
    nodes |= {n for _, model, nets, _ in devs if "cap_mim" in model and nets[1] in nodes for n in nets}
    return [d for d in devs if "fet" in d[1] and (d[2][0] in nodes or d[2][2] in nodes)]


def starve_units(devs, node, gate, rail):
    """The starve transistors of one stage: drain (or source) on node, gate on the mirror line,
    the other side on the rail; the model and parameters of each, for a copy."""
    out = [(model, par) for _, model, nets, par in devs if "fet" in model and nets[1] == gate
           and {nets[0], nets[2]} == {node, rail}]
    if not out:
        raise NoiseBenchError(f"no starve transistor from {node} to {rail} with its gate on {gate}")
    return out


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def head(title, header_path, netlist_path, extra=()):
    return [f"* {title}", f".include {header_path}", f".include {netlist_path}"] + \
        [f".include {e}" for e in extra]


def ring_env(vdd, code, v):
    b = bits(code, 4)
    return [
        f"Vdd VDD 0 {vdd}",
        "xbias VDD 0 0 ib_cp ib_corr ib_ring ib_lw bias",
        "* other bias branches into diodes like their consumers'",
        "XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XLco ib_corr ib_corr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XLlw ib_lw ib_lw 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"Vc vctrl 0 dc {v} ac 1",
        f"Vb3 b3 0 {b[0] * vdd}", f"Vb2 b2 0 {b[1] * vdd}", f"Vb1 b1 0 {b[2] * vdd}",
        f"Vb0 b0 0 {b[3] * vdd}", f"Ven en 0 {vdd}",
        "xringbias VDD 0 vctrl ib_ring en sum ringbias",
        "xring VDD 0 sum b3 b2 b1 b0 en vco n1 n2 n3 nbn ring_probe",
        "* next stages: prescaler and divide-by-2, 50 um of wire",
        f"Vrst rst 0 {vdd}",
        "xpre VDD 0 vco 0 rst pre presc45", "Cpre pre 0 5f",
        "xd2 VDD 0 vco en o2 o2b div2", "Co2 o2 0 5f", "Co2b o2b 0 5f", "Cwvco vco 0 5f",
    ]


def rising(t, x, level):
    return m.crossings(t, x, level, "rise")


def fit_kicks(tc, kicks, period):
    """Edge delay caused by each kick (start, end): crossings t_n = t0 + n T + earlier kicks' delays."""
    n = np.arange(len(tc))
    use = np.ones(len(tc), bool)
    cols = []
    for ts, te in kicks:
        after = tc > te
        cols.append(after.astype(float))
        use[(tc > ts) & ~after] = False               # a crossing during the kick
        first = np.argmax(after) if after.any() else len(tc)
        use[first:first + 2] = False                 # amplitude still settling
    a = np.column_stack([np.ones(len(tc)), n] + cols)[use]
    sol, *_ = np.linalg.lstsq(a, tc[use], rcond=None)
    resid = tc[use] - a @ sol
    if abs(sol[1] - period) > 0.01 * period:
        raise NoiseBenchError(f"kick fit: period {sol[1]:.4e} s against {period:.4e} s")
    return sol[2:], float(np.sqrt(np.mean(resid ** 2)))


def measure_ring(workdir, header_path, netlist_path, vdd, params, code, v):
    """ISF from charge kicks, stage device noise over the cycle, and the bias's frequency noise."""
    text = open(netlist_path).read()
    probe = os.path.join(workdir, "ring_probe.sp")
    with open(probe, "w") as f:
        f.write("* ring with its stage nodes and mirror lines as ports\n")
        f.write("\n".join(expose(text, "ring", ["N1", "N2", "N3", "NBN"], "ring_probe")) + "\n")
    f_est = ring_f(params, code, v)
    period = 1 / f_est
    tmax = period / STEPS_PER_CYCLE

    # run free to find the cycle
    t_pre = (SETTLE_CYCLES + 6) * period
    lines = head("ring, free run", header_path, netlist_path, [probe]) + ring_env(vdd, code, v)
    lines += [".ic v(n1)=0", ".options method=trap", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax:.4e} {t_pre:.4e} 0 {tmax:.4e}",
              "wrdata ring_free.txt v(n1) v(n2) v(n3) v(xring.p1) v(xring.q1) v(sum) v(nbn)", ".endc", ".end"]
    run_deck(workdir, "ring_free", lines)
    w = {k.lower(): x for k, x in m.read_wrdata(os.path.join(workdir, "ring_free.txt")).items()}
    t = w["time"]
    half = vdd / 2
    r = [rising(t, w[f"v(n{k})"], half) for k in (1, 2, 3)]
    r1 = r[0][r[0] > (SETTLE_CYCLES - 4) * period]
    if len(r1) < 8:
        raise NoiseBenchError(f"ring at code {code}, {v} V: only {len(r1)} cycles in the free run")
    period = float(np.mean(np.diff(r1)))
    f_op = 1 / period
    t_ref = [float(rk[rk > r1[0] - 1e-15][0]) for rk in r]       # each node's rising edge after r1[0]

    # kick each node at staggered phases; a half kick follows two of node 1's full ones
    t0 = t_ref[0] + 2 * period
    half_at = [0.0, 0.5]
    kicks = []
    for i in range(KICKS_PER_NODE):
        for node in range(3):
            x = (i + node / 3) / KICKS_PER_NODE
            kicks.append((node, x, KICK_Q))
            if node == 0 and any(abs(x - xh) < 1e-9 for xh in half_at):
                kicks.append((node, x, KICK_Q / 2))
    width = period / 25
    times = []
    for j, (node, x, q) in enumerate(kicks):
        slot = t0 + j * KICK_SPACING * period
        base = t_ref[node] + math.ceil((slot - t_ref[node]) / period) * period
        times.append(base + x * period + width)          # a kick never straddles its slot's start
    t_end = times[-1] + (KICK_SPACING + 2) * period
    srcs = []
    for node in range(3):
        pts = ["0 0"]
        for tk, k in zip(times, kicks):
            if k[0] == node:
                pk = 2 * k[2] / width
                pts += [f"{tk - width / 2:.6e} 0", f"{tk:.6e} {pk:.6e}", f"{tk + width / 2:.6e} 0"]
        srcs.append(f"Ik{node + 1} 0 n{node + 1} PWL(" + " ".join(pts) + ")")
    lines = head("ring, charge kicks", header_path, netlist_path, [probe]) + ring_env(vdd, code, v) + srcs
    lines += [".ic v(n1)=0", ".options method=trap", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax:.4e} {t_end:.4e} 0 {tmax:.4e}",
              "wrdata ring_kick.txt v(n1) v(n2) v(n3)", ".endc", ".end"]
    run_deck(workdir, "ring_kick", lines)
    wk = {k.lower(): x for k, x in m.read_wrdata(os.path.join(workdir, "ring_kick.txt")).items()}
    rk = [rising(wk["time"], wk[f"v(n{k})"], half) for k in (1, 2, 3)]
    tc = rk[0][rk[0] > t0 - 6 * period]
    delays, resid = fit_kicks(tc, [(tk - width / 2, tk + width / 2) for tk in times], period)
    # phase of each kick on its own node, from this run's edges before the first kick and the
    # delays of the kicks before it
    k_ref = [float(r_[r_ < t0 - period][-1]) for r_ in rk]
    cum = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    xs = np.array([((tk - k_ref[k[0]] - c) / period) % 1.0 for tk, k, c in zip(times, kicks, cum)])
    h = -2 * math.pi * delays / period / np.array([k[2] for k in kicks])     # rad/C, advance positive
    is_full = np.array([k[2] == KICK_Q for k in kicks])
    lin = [float(delays[j + 1] / delays[j]) for j in range(len(kicks) - 1)
           if kicks[j + 1][2] != KICK_Q]
    say(f"ring kicks: {len(kicks)} kicks, fit residual {resid * 1e15:.1f} fs, "
        f"half-charge shift / full-charge shift = {', '.join(f'{x:.3f}' for x in lin)}")
    for x in lin:
        if not 0.4 <= x <= 0.6:
            raise NoiseBenchError(f"kicks not linear: half the charge moved the edge {x:.3f} of the full shift")

    # the ISF of a stage node against its own phase, periodic
    order = np.argsort(xs[is_full])
    xk = xs[is_full][order]
    hk = h[is_full][order]

    def isf(x):
        return np.interp(np.mod(x, 1.0), np.concatenate([xk - 1, xk, xk + 1]), np.tile(hk, 3))

    # frequency against each starve-gate line, the lines forced a little off their mean
    cyc = (t >= t_ref[0]) & (t < t_ref[0] + period)
    v_sum = float(np.mean(w["v(sum)"][cyc]))
    v_nbn = float(np.mean(w["v(nbn)"][cyc]))
    t_grad = (GRAD_CYCLES + 10) * period
    lines = head("ring, mirror-line gradient", header_path, netlist_path, [probe]) + ring_env(vdd, code, v)
    lines += [f"Vfs sum 0 {v_sum:.6f}", f"Vfn nbn 0 {v_nbn:.6f}", ".ic v(n1)=0", ".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for tag, (ds, dn) in (("0", (0, 0)), ("s", (GRAD_DV, 0)), ("n", (0, GRAD_DV))):
        lines += [f"alter Vfs dc = {v_sum + ds:.6f}", f"alter Vfn dc = {v_nbn + dn:.6f}",
                  f"tran {tmax:.4e} {t_grad:.4e} 0 {tmax:.4e}", f"wrdata ring_grad_{tag}.txt v(n1)",
                  "destroy all"]
    lines += [".endc", ".end"]
    run_deck(workdir, "ring_grad", lines)
    fg = {}
    for tag in ("0", "s", "n"):
        wg = {k.lower(): x for k, x in m.read_wrdata(os.path.join(workdir, f"ring_grad_{tag}.txt")).items()}
        keep = wg["time"] > GRAD_CYCLES * period
        fg[tag] = m.frequency(wg["time"][keep], wg["v(n1)"][keep], half)
    k_sum = (fg["s"] - fg["0"]) / GRAD_DV
    k_nbn = (fg["n"] - fg["0"]) / GRAD_DV
    if not (k_sum < 0 < k_nbn):
        raise NoiseBenchError(f"ring gradient: {k_sum:.3e} Hz/V on SUM, {k_nbn:.3e} Hz/V on NBN: "
                              "a higher PMOS gate must slow the ring and a higher NMOS gate speed it up")
    say(f"ring gradient: {k_sum / 1e9:.3f} GHz/V on SUM, {k_nbn / 1e9:.3f} GHz/V on NBN "
        f"(forced at {v_sum:.4f} V, {v_nbn:.4f} V: {fg['0'] / 1e6:.2f} MHz)")

    # hold the three nodes at points of the cycle; read the noise current into node 1
    tj = t_ref[0] + np.arange(NOISE_POINTS) / NOISE_POINTS * period
    vj = [np.interp(tj, t, w[f"v(n{k})"]) for k in (1, 2, 3)]
    vp = float(np.mean(w["v(xring.p1)"][cyc]))
    vq = float(np.mean(w["v(xring.q1)"][cyc]))
    devs = flat_devices(text, "ring")
    first = stage_one(devs)
    stage1 = re.compile(r"^onoise\.m\.xring\.(" + "|".join(re.escape(d[0]) for d in first) +
                        r")\.(msky130_fd_pr__\w+)$")
    starve_p = starve_units(devs, "p1", "sum", "vdd")
    starve_n = starve_units(devs, "q1", "nbn", "vss")
    lines = head("ring, held-node noise", header_path, netlist_path, [probe]) + ring_env(vdd, code, v)
    lines += [f"Rh{k} n{k} h{k} 1 noisy=0" for k in (1, 2, 3)]
    lines += [f"XRP{j} rpd sum VDD VDD {model} {par}" for j, (model, par) in enumerate(starve_p)]
    lines += [f"XRN{j} rnd nbn 0 0 {model} {par}" for j, (model, par) in enumerate(starve_n)]
    lines += [f"Vh{k} h{k} 0 dc {vj[k - 1][0]:.6f}" for k in (1, 2, 3)]
    lines += ["* copies of a stage's starve devices at its mean drain voltages: the stage current",
              "Rrp rpd rph 1 noisy=0", f"Vrp rph 0 dc {vp:.4f}",
              "Rrn rnd rnh 1 noisy=0", f"Vrn rnh 0 dc {vq:.4f}",
              f"Bdf df 0 v = {k_sum:.6e} * v(sum) + {k_nbn:.6e} * v(nbn)",
              ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    for j in range(NOISE_POINTS):
        lines += [f"alter Vh{k} dc = {vj[k - 1][j]:.6f}" for k in (1, 2, 3)]
        lines += ["noise v(n1,h1) Vc dec 1 1e3 1e9 1", "setplot noise1",
                  f"write ring_held_{j}.raw", "destroy all"]
    lines += [f"alter Vh{k} dc = {vj[k - 1][0]:.6f}" for k in (1, 2, 3)]
    lines += ["noise v(df) Vc dec 4 1e3 1e9 1", "setplot noise1", "write ring_bias.raw", "destroy all"]
    ring_v = list(params["ring"]["v_v"])
    dv = 0.02
    for k, vv in enumerate(ring_v + [v - dv, v + dv]):
        lines += [f"alter Vc dc = {vv}", "op", f"print v(rpd,rph) v(rnh,rnd)"]
    lines += [".endc", ".end"]
    log = run_deck(workdir, "ring_held", lines)
    hits = re.findall(r"^v\(rpd,rph\)\s*=\s*([-+0-9.eE]+)\s*\n\s*v\(rnh,rnd\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(hits) != len(ring_v) + 2:
        raise NoiseBenchError(f"ring_held: {len(hits)} operating points printed, expected {len(ring_v) + 2}")
    i_st = [0.5 * (float(a) + float(b)) for a, b in hits]
    i_lo, i_hi = i_st[-2], i_st[-1]
    i_op = float(np.interp(v, ring_v, i_st[:len(ring_v)]))
    dlni_dv = (math.log(i_hi) - math.log(i_lo)) / (2 * dv)
    dlnf_dv = ring_kvco(params, code, v) / ring_f(params, code, v)
    a_exp = dlnf_dv / dlni_dv

    # thermal and flicker of each stage-1 device at each point
    s_white = {}
    s_flk = {}
    slope = []
    for j in range(NOISE_POINTS):
        d = read_raw(os.path.join(workdir, f"ring_held_{j}.raw"))
        f = d["frequency"]
        iw = int(np.argmin(abs(np.log(f / F_WHITE))))
        ia, ib = (int(np.argmin(abs(np.log(f / x)))) for x in F_FLICKER)
        for name, vec in d.items():
            mt = stage1.match(name)
            if not mt:
                continue
            fl = d[name + ".1overf"]
            s_white.setdefault(name, np.zeros(NOISE_POINTS))[j] = max(vec[iw] - fl[iw], 0.0)
            s_flk.setdefault(name, np.zeros(NOISE_POINTS))[j] = fl[ib]
            if fl[ia] > 0 and fl[ib] > 0:
                slope.append((fl[ia] * f[ia], fl[ib] * f[ib], fl[ia] + fl[ib]))
    if len(s_white) < 4:
        raise NoiseBenchError(f"ring_held: {len(s_white)} stage devices found in the noise output")
    w8 = np.array([s[2] for s in slope])
    ef = 1 - float(np.average(np.log(np.array([s[1] for s in slope]) / np.array([s[0] for s in slope])),
                              weights=w8)) / math.log(F_FLICKER[1] / F_FLICKER[0])
    xj = np.arange(NOISE_POINTS) / NOISE_POINTS
    hj = isf(xj)
    white = sum(np.mean(hj ** 2 * s) for s in s_white.values())
    flick = 0.0
    for name, s in s_flk.items():
        sign = 1.0 if "pfet" in name else -1.0           # pull-up adds charge, pull-down removes it
        flick += np.mean(hj * sign * np.sqrt(s)) ** 2
    # three stages alike; S_phi = c / f^2 (white), c_f / f^(2+ef) with flicker read at F_FLICKER[1]
    c_white = 3 * white / (4 * math.pi ** 2)
    c_flick = 3 * flick * F_FLICKER[1] ** ef / (4 * math.pi ** 2)

    # the bias: its noise on the two mirror lines, through the gradient, as frequency noise
    d = read_raw(os.path.join(workdir, "ring_bias.raw"))
    s_df = d["onoise_spectrum"]
    k1 = int(np.argmin(abs(np.log(d["frequency"] / 1e6))))
    devs = {n: d[n][k1] / s_df[k1] for n in d
            if re.match(r"^onoise\.m\.[\w.]+\.msky130_fd_pr__\w+$|^onoise_r\.[\w.]+\.r(body|head)$", n)}
    top = sorted(devs.items(), key=lambda x: -x[1])[:6]
    top = [(re.sub(r"^onoise[._](m|r)\.|\.msky130_fd_pr__\w+$", "", n), float(x)) for n, x in top]
    say("ring bias, largest shares of its frequency noise at 1 MHz: " +
        ", ".join(f"{n} {x * 100:.0f}%" for n, x in top))
    # group by block: an extracted ring's devices are renumbered, so only the block says whose
    blocks = {}
    for n, x in devs.items():
        blk = re.sub(r"^onoise[._](m|r)\.", "", n).split(".")[0]
        blocks[blk] = blocks.get(blk, 0.0) + float(x)
    blocks = sorted(((b, x) for b, x in blocks.items() if x >= 1e-3), key=lambda x: -x[1])
    say("ring bias, shares by block at 1 MHz: " + ", ".join(f"{b} {x * 100:.0f}%" for b, x in blocks))
    h_rms = float(np.sqrt(np.mean(hk ** 2)))
    h_dc = float(np.mean(hk))
    say(f"ring: f {f_op / 1e6:.2f} MHz, ISF/qmax rms {h_rms:.3e} rad/C, dc/rms {h_dc / h_rms:+.3f}, "
        f"stage current {i_op * 1e6:.1f} uA, f-against-I exponent {a_exp:.3f}, flicker slope {ef:.2f}")
    return {
        "f_hz": f_op, "i_stage_a": i_op, "isf_rms_rad_c": h_rms, "isf_dc_rad_c": h_dc,
        "isf_x": [float(x) for x in xk], "isf_rad_c": [float(x) for x in hk],
        "kick_q_c": KICK_Q, "kick_linearity": lin, "kick_fit_resid_s": resid,
        "white_c": float(c_white), "flicker_c": float(c_flick), "flicker_ef": float(ef),
        "f_exponent": float(a_exp), "k_sum_hz_v": k_sum, "k_nbn_hz_v": k_nbn,
        "bias_share_1mhz": [[n, x] for n, x in top],
        "bias_share_by_block_1mhz": [[b, x] for b, x in blocks],
        "v_v": ring_v, "i_stage_v_a": i_st[:len(ring_v)],
        "bias_f_hz": [float(x) for x in d["frequency"]], "bias_sf_hz2_hz": [float(max(x, 0.0)) for x in s_df],
    }


def ring_f(params, code, v):
    return float(Tables(params).f(code, v))


def ring_kvco(params, code, v):
    return Tables(params).kvco(code, v)


def measure_pump(workdir, header_path, netlist_path, vdd, v, pump):
    """Noise current into VCTRL with UP and DN both on; the pump's currents."""
    lines = head("pump, both halves on", header_path, netlist_path) + [
        f"Vdd VDD 0 {vdd}",
        "xbias VDD 0 0 ib_cp ib_corr ib_ring ib_lw bias",
        "XLri ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XLlw ib_lw ib_lw 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0", f"Ven en 0 {vdd}",
        "xcp VDD 0 up upb dn dnb ipump ib_cp en vcp cp",
        "xcorr VDD 0 vcp ib_corr en pump1 pump0 ipump icorr", *pump_lines(vdd, pump),
        "Cwip ipump 0 3f",
        "Rs vcp vh 1 noisy=0", f"Vh vh 0 dc {v} ac 1",
        ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
        "op", "print i(Vh)",
        "noise v(vcp,vh) Vh dec 4 1e3 1e9 1", "setplot noise1", "write pump_noise.raw", "destroy all",
        "alter Vdn dc = 0", f"alter Vdnb dc = {vdd}", "op", "print i(Vh)",
        f"alter Vdn dc = {vdd}", "alter Vdnb dc = 0", "alter Vup dc = 0", f"alter Vupb dc = {vdd}",
        "op", "print i(Vh)", ".endc", ".end"]
    log = run_deck(workdir, "pump_noise", lines)
    vals = [float(x) for x in re.findall(r"^i\(vh\)\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(vals) != 3:
        raise NoiseBenchError(f"pump_noise: {len(vals)} currents printed, expected 3")
    i_up, i_dn = vals[1], -vals[2]
    if i_up <= 0 or i_dn <= 0:
        raise NoiseBenchError(f"pump_noise: UP {i_up:.3e} A, DN {i_dn:.3e} A: not a working pump")
    d = read_raw(os.path.join(workdir, "pump_noise.raw"))
    flk = sum(vec for n, vec in d.items() if n.endswith(".1overf"))
    tot = d["onoise_spectrum"]
    say(f"pump at {v:.3f} V: UP {i_up * 1e6:.2f} uA, DN {i_dn * 1e6:.2f} uA, noise current "
        f"{math.sqrt(tot[0]) * 1e12:.2f} pA/rtHz at {d['frequency'][0]:.0f} Hz, "
        f"{math.sqrt(tot[-5]) * 1e12:.2f} pA/rtHz at {d['frequency'][-5]:.3g} Hz")
    return {"vctrl_v": v, "i_up_a": i_up, "i_dn_a": i_dn,
            "f_hz": [float(x) for x in d["frequency"]],
            "s_white_a2_hz": [float(max(a - b, 0.0)) for a, b in zip(tot, flk)],
            "s_flicker_a2_hz": [float(x) for x in flk]}


def measure_filter(workdir, header_path, netlist_path, vdd, params, v):
    """The filter's own .noise at VCTRL against 4kTR on the same circuit, and what else it adds.

    One deck at VCTRL = v: .ac fits R (the resistor and the isolation gate in series), C1 and the
    filter's own C2, and splits R by the drops across the resistor and the gate; .noise gives the
    resistor's noise (checked against 4kT of its own share), the gate's and the rest.
    """
    lines = head("filter noise", header_path, netlist_path) + [
        f"Vdd VDD 0 {vdd}", "Viso iso 0 0", "Vset set 0 0",
        "xlf VDD 0 vctrl iso set lf",
        "* DC path only: 100 MOhm, far above C1's impedance where it is read",
        f"Rb vctrl vb {FILTER_RB:g} noisy=0", f"Vb vb 0 dc {v}",
        "* 1 A of AC into VCTRL: the filter's impedance, and the noise's input",
        "Iy 0 vctrl dc 0 ac 1",
        ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
        "set wr_singlescale", "set wr_vecnames",
        "noise v(vctrl) Iy dec 10 1e3 1e8 1", "setplot noise1", "write filter_noise.raw",
        f"ac lin 1 {FILTER_FIT_HZ[0]} {FILTER_FIT_HZ[0]}", "wrdata filter_zlo.txt v(vctrl)",
        "wrdata filter_split.txt v(vctrl)-v(xlf.nr) v(xlf.nr)-v(xlf.c1t)",
        f"ac lin 1 {FILTER_FIT_HZ[1]} {FILTER_FIT_HZ[1]}", "wrdata filter_zhi.txt v(vctrl)",
        ".endc", ".end"]
    run_deck(workdir, "filter_noise", lines)
    w_fit = [2 * math.pi * x for x in FILTER_FIT_HZ]
    y = [1 / blocks.ac_value(os.path.join(workdir, f"filter_z{k}.txt")) - 1 / FILTER_RB for k in ("lo", "hi")]
    r, c1, c2 = blocks.filter_fit(w_fit[0], y[0], w_fit[1], y[1])
    # split R by the drops: one current flows through the resistor and the gate
    drop_r, drop_g = (abs(x) for x in blocks.ac_values(os.path.join(workdir, "filter_split.txt")))
    r_res = r * drop_r / (drop_r + drop_g)
    d = read_raw(os.path.join(workdir, "filter_noise.raw"))
    f = d["frequency"]
    r_th = [n for n in d if re.match(r"^onoise_r\.xlf\.xr\d+\.\w+_thermal$", n)]
    gate = [n for n in d if re.match(r"^onoise\.m\.xlf\.xti[np]\.msky130_fd_pr__\w+$", n)]
    if not r_th or len(gate) != 2:
        raise NoiseBenchError(f"filter: the resistor's thermal noise ({len(r_th)} sources) or the "
                              f"isolation gate's ({len(gate)} of 2 devices) is not in the .noise output")
    s_res = sum(d[n] for n in r_th)
    s_branch = s_res + sum(d[n] for n in gate)
    temp_k = params["temp_c"] + 273.15
    say(f"filter at {v:.3f} V: R {r / 1e3:.3f} kOhm (resistor {r_res / 1e3:.3f}, isolation gate "
        f"{(r - r_res):.0f} Ohm), C1 {c1 * 1e12:.3f} pF, its own C2 {c2 * 1e12:.4f} pF")
    rows = []
    for fc in F_FILTER_CHECK:
        k = int(np.argmin(abs(np.log(f / fc))))
        s = 2j * math.pi * f[k]
        h2 = abs(1 / (s * c2) / (r + 1 / (s * c1) + 1 / (s * c2))) ** 2
        form = 4 * K_B * temp_k * r_res * h2
        rows.append((float(f[k]), float(s_res[k]), form, float(s_res[k]) / form))
        say(f"filter's resistor at {f[k]:.0f} Hz: .noise {s_res[k]:.4e} V^2/Hz, 4kTR {form:.4e} V^2/Hz, "
            f"ratio {s_res[k] / form:.4f}; with the gate {s_branch[k]:.4e} against 4kTR of both "
            f"{4 * K_B * temp_k * r * h2:.4e}; the whole filter {d['onoise_spectrum'][k]:.4e} V^2/Hz")
    for fc, meas, form, ratio in rows:
        if abs(ratio - 1) > FILTER_TOLERANCE:
            raise NoiseBenchError(f"filter: the resistor's .noise / 4kTR = {ratio:.4f} at {fc:.0f} Hz, "
                                  f"outside 1 +- {FILTER_TOLERANCE}")
    # the model's 4kTR term holds the gate (its resistance is in R): the rest leaves it out
    other = np.maximum(d["onoise_spectrum"] - s_branch, 0.0)
    return {"f_check_hz": [x[0] for x in rows], "s_noise_v2_hz": [x[1] for x in rows],
            "s_4ktr_v2_hz": [x[2] for x in rows], "ratio": [x[3] for x in rows],
            "r_ohm": r, "c1_f": c1, "c2_f": c2,
            "other_f_hz": [float(x) for x in f], "other_v2_hz": [float(x) for x in other]}


def measure_edges(workdir, header_path, netlist_path, vdd, v, pump):
    """Edge jitter of the reference buffer, the PFD and the divider: noise at mid-swing over slew."""
    n_div = 16                                     # the divider counts N = 16 from a 1 GHz clock
    n_bits = bits(n_div, 5)
    tv = 1e-9
    # slew at each node, from one transient with real edges and loads
    ref_edge = 200e-12
    lines = head("edges, transient", header_path, netlist_path) + [
        f"Vdd VDD 0 {vdd}",
        f"Vr rs 0 PULSE(0 {vdd} 5n {ref_edge} {ref_edge} {10e-9 - ref_edge} 20n)", "Rr rs ref_in 50",
        "xref VDD 0 ref_in ref refbuf",
        f"Vck cks 0 PULSE(0 {vdd} 1n 40p 40p {tv / 2 - 40e-12:.4e} {tv:.4e})", "Rck cks vco 50",
        f"Vrst rstn 0 PWL(0 0 2n 0 2.1n {vdd})",
        "xpre VDD 0 vco mc rstn pre presc45",
        "xctr VDD 0 pre " + " ".join(f"nb{i}" for i in range(5)) + " rstn mc div ctr",
    ] + [f"Vn{i} nb{i} 0 {b * vdd}" for i, b in enumerate(n_bits)] + [
        "xpfd VDD 0 ref div rstn up upb dn dnb pfd",
        "xbias VDD 0 0 ib_cp ib_corr ib_ring ib_lw bias",
        "XLri ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xlw VDD 0 ref up dn ib_lw pherr lockwin", "Cph pherr 0 3f",
        f"Ven en 0 {vdd}",
        "xcp VDD 0 up upb dn dnb ipump ib_cp en vctrl cp",
        "xcorr VDD 0 vctrl ib_corr en pump1 pump0 ipump icorr", *pump_lines(vdd, pump),
        f"Vc vctrl 0 {v}",
        "Cwdiv div 0 6f", "Cwref ref 0 4f", "Cwup up 0 2f", "Cwdn dn 0 2f", "Cwip ipump 0 3f",
        ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 5p 21n 0 10p",
        "wrdata edges_tran.txt v(xref.r1) v(ref) v(xpfd.xhu.ckb) v(xpfd.qub) v(xpfd.qu) "
        "v(xpfd.xou.a1) v(up) v(pre) v(xctr.ckb) v(xctr.cki) v(xctr.dq) v(xctr.dqb) v(div)",
        ".endc", ".end"]
    run_deck(workdir, "edges_tran", lines)
    w = {k.lower(): x for k, x in m.read_wrdata(os.path.join(workdir, "edges_tran.txt")).items()}
    t = w["time"]

    def slew(node):
        # Take the slope between 40% and 60% of the swing around each mid-swing crossing.
        x = w[f"v({node})"]
        out = []
        for edge in ("rise", "fall"):
            lo = m.crossings(t, x, 0.4 * vdd, edge)
            hi = m.crossings(t, x, 0.6 * vdd, edge)
            first, last = (lo, hi) if edge == "rise" else (hi, lo)
            for tc in m.crossings(t, x, vdd / 2, edge):
                a_, b_ = first[first <= tc], last[last >= tc]
                if len(a_) and len(b_) and b_[0] - a_[-1] < 1e-9:
                    out.append(0.2 * vdd / (b_[0] - a_[-1]))
        if not out:
            raise NoiseBenchError(f"edges: node {node} never crossed mid-swing")
        return float(np.median(out))

    # noise at mid-swing: each static gate's input held at its trip point, one deck a chain
    chains = {
        "ref": ("Vin", [
            "* reference buffer into the PFD and the lock window",
            "Vin ref_in 0 dc 0 ac 1", f"Vrn rstn 0 {vdd}", "Vdv div 0 0",
            "xref VDD 0 ref_in ref refbuf", "xpfd VDD 0 ref div rstn up upb dn dnb pfd",
            "xlw VDD 0 ref up dn ib_lw pherr lockwin", "Rlw VDD ib_lw 100k", "Cph pherr 0 3f",
            "Cwref ref 0 4f", "Cwup up 0 5f", "Cwdn dn 0 5f"],
            [("xref.r1", ["xref.xm1p", "xref.xm1n"]), ("ref", ["xref.xm2p", "xref.xm2n"])]),
        "pfdclock": ("Vr", [
            "* the PFD's clock inverter, its REF input driven directly",
            "Vr ref 0 dc 0 ac 1", f"Vrn rstn 0 {vdd}", "Vdv div 0 0",
            "xpfd VDD 0 ref div rstn up upb dn dnb pfd",
            "xlw VDD 0 ref up dn ib_lw pherr lockwin", "Rlw VDD ib_lw 100k", "Cph pherr 0 3f",
            "Cwup up 0 5f", "Cwdn dn 0 5f"],
            [("xpfd.xhu.ckb", ["xpfd.xhu.xi1p", "xpfd.xhu.xi1n"])]),
        "outpair": ("Vq", [
            "* the PFD's output pair, into a pump's switch drivers",
            "Vq oin 0 dc 0 ac 1", "xo VDD 0 oin oup oupb pfd_outpair", f"Ven en 0 {vdd}",
            "xcp2 VDD 0 oup oupb 0 VDD ip2 ib2 en vc2 cp", "Rip2 ip2 0 30k", "Rib2 VDD ib2 100k",
            f"Vc2 vc2 0 {v}", "Cwup oup 0 2f"],
            [("xo.a1", ["xo.xd1p", "xo.xd1n"]), ("oup", ["xo.xd2p", "xo.xd2n"])]),
        "ctr": ("Vk", [
            "* the counter's clock buffers",
            "Vk ck 0 dc 0 ac 1", f"Vrn rstn 0 {vdd}",
            "xctr VDD 0 ck " + " ".join(f"nb{i}" for i in range(5)) + " rstn mc cdiv ctr",
            "Cmc mc 0 5f", "Ccd cdiv 0 6f"] + [f"Vn{i} nb{i} 0 {b * vdd}" for i, b in enumerate(n_bits)],
            [("xctr.ckb", ["xctr.xick.xp", "xctr.xick.xn"]), ("xctr.cki", ["xctr.xicki.xp", "xctr.xicki.xn"])]),
        "divbuf": ("Vd", [
            "* the counter's DIV buffer, into the PFD's DIV input",
            "Vd dq 0 dc 0 ac 1", f"Vrn rstn 0 {vdd}", "xdb1 VDD 0 dq dqb ctr_inv2",
            "xdb2 VDD 0 dqb divb ctr_inv4", "xpfd2 VDD 0 0 divb rstn u2 u2b d2 d2b pfd", "Cwdb divb 0 6f"],
            [("dqb", ["xdb1.xp", "xdb1.xn"]), ("divb", ["xdb2.xp", "xdb2.xn"])]),
    }
    trips = []
    for chain, (src, body, nodes) in chains.items():
        for node, devs in nodes:
            k = len(trips)
            trips.append((node, devs))
            # find the trip point: a coarse sweep, then a fine one around it
            lines = head(f"edges, trip point: {node}", header_path, netlist_path)
            lines += [f"Vdd VDD 0 {vdd}"] + body + [
                ".control", "set num_threads=1",
                f"dc {src} 0.2 {vdd - 0.2:.3f} 0.01",
                f"meas dc coarse when v({node})={vdd * MID}",
                "let lo = coarse - 0.015", "let hi = coarse + 0.015",
                f"dc {src} $&lo $&hi 0.0002",
                f"meas dc trip when v({node})={vdd * MID}", "print trip", ".endc", ".end"]
            log = run_deck(workdir, f"edges_trip_{k}", lines)
            got = re.findall(r"^trip\s*=\s*([-+0-9.eE]+)", log, re.M)
            if not got:
                raise NoiseBenchError(f"edges: no trip point found for {node}")
            trip = float(got[-1])

            # noise there; then check the gate really sat at mid-swing
            lines = head(f"edges, noise at mid-swing: {node}", header_path, netlist_path)
            lines += [f"Vdd VDD 0 {vdd}"] + body + [
                ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
                f"alter {src} dc = {trip:.7f}",
                f"noise v({node}) {src} dec 4 1e3 1e12 1", "setplot noise1",
                f"write edges_{k}.raw", "op", f"print v({node})", ".endc", ".end"]
            log = run_deck(workdir, f"edges_noise_{k}", lines)
            got = re.findall(rf"^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
            if len(got) != 1 or abs(float(got[0]) - vdd * MID) > 0.05 * vdd:
                raise NoiseBenchError(f"edges: {node} not held at mid-swing ({got})")

    # integrate each gate's own devices' noise at its output
    sigma_v = {}
    for k, (node, devs) in enumerate(trips):
        d = read_raw(os.path.join(workdir, f"edges_{k}.raw"))
        f = d["frequency"]
        tot = np.zeros_like(f)
        found = 0
        for name, vec in d.items():
            for dv in devs:
                if re.match(rf"^onoise\.m\.{re.escape(dv)}\.msky130_fd_pr__\w+$", name):
                    tot = tot + vec
                    found += 1
        if found != len(devs):
            raise NoiseBenchError(f"edges: {found} of the devices {devs} found in the noise at {node}")
        sigma_v[node] = float(math.sqrt(np.trapezoid(tot * f, np.log(f))))      # log grid
    # slews of the gates above, and of the latch and flop outputs they stand in for
    tran_node = {"xref.r1": "xref.r1", "ref": "ref", "xpfd.xhu.ckb": "xpfd.xhu.ckb", "xo.a1": "xpfd.xou.a1",
                 "oup": "up", "xctr.ckb": "xctr.ckb", "xctr.cki": "xctr.cki", "dqb": "xctr.dqb", "divb": "div"}
    jit = {}
    for node, sv in sigma_v.items():
        jit[node] = sv / slew(tran_node[node])
    # gates with no DC mid-swing point (latch, flop, TSPC): the neighbouring static gate's noise
    # voltage over their own slew
    jit["xpfd.qub"] = sigma_v["xpfd.xhu.ckb"] / slew("xpfd.qub")
    jit["xpfd.qu"] = sigma_v["xpfd.xhu.ckb"] / slew("xpfd.qu")
    jit["xctr.dq"] = sigma_v["xctr.ckb"] / slew("xctr.dq")
    jit["pre"] = sigma_v["xctr.ckb"] / slew("pre")
    for node in sorted(jit):
        say(f"edge at {node}: {jit[node] * 1e15:.1f} fs rms")
    pfd_half = ["xpfd.xhu.ckb", "xpfd.qub", "xpfd.qu", "xo.a1", "oup"]
    refbuf = math.sqrt(jit["xref.r1"] ** 2 + jit["ref"] ** 2)
    pfd = math.sqrt(2 * sum(jit[k] ** 2 for k in pfd_half))          # the REF half and the DIV half
    divider = math.sqrt(sum(jit[k] ** 2 for k in ("pre", "xctr.ckb", "xctr.cki", "xctr.dq", "dqb", "divb")))
    return {"refbuf_s": refbuf, "pfd_s": pfd, "divider_s": divider,
            "gates_s": {k: float(x) for k, x in jit.items()}}


def measure(workdir, header_path, netlist_path, vdd, params, code, v, pump):
    """Every noise measurement at one corner, at band `code`, VCTRL `v` and pump code `pump`."""
    os.makedirs(workdir, exist_ok=True)
    for p in (header_path, netlist_path):
        if not os.path.isfile(p):
            raise NoiseBenchError(f"{p}: no such file")
    cpu0 = time.time()
    out = {"op": {"code": int(code), "vctrl_v": float(v), "pump_code": int(pump)}}
    out["ring"] = measure_ring(workdir, header_path, netlist_path, vdd, params, code, v)
    out["op"]["f_hz"] = out["ring"]["f_hz"]
    out["pump"] = measure_pump(workdir, header_path, netlist_path, vdd, v, pump)
    out["filter"] = measure_filter(workdir, header_path, netlist_path, vdd, params, v)
    out["edges"] = measure_edges(workdir, header_path, netlist_path, vdd, v, pump)
    out["wall_s"] = time.time() - cpu0
    say(f"all decks: {out['wall_s']:.0f} s")
    return out
