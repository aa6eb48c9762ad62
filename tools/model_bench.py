#!/usr/bin/env python3
"""The model's command benches: fits from clocked transistor runs at this corner, then the SystemVerilog model.

    model_bench.py mod     fits; the transistor modulator once (benches/mod.sp); the model over the same 256 clocks
                           in its own loop (agree_pct_fs) and driven by the transistors' input and decisions
                           (x1_rms_pct_fs, x2_rms_pct_fs); SNDR at -6 dBFS at four bins (sndr_db); the monitor
                           mode's DC transfer from the same fits (mon_*, tools/mon_dc.py)
    model_bench.py model   fits, then SNDR (make sndr)
    model_bench.py loop    fit_loop alone: the loop's coefficients and the fit's residuals
    model_bench.py over    fits, then benches/mod_over.sp and the model driven by its input and decisions

Run by signoff once a corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_TEMP set ($SIGNOFF_U
sets the input of mod and over). Prints `name = value`; any failed run or unreadable figure exits non-zero. The fits
and their equations: the datasheet, "Benches".
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
FS = 0.6                      # full scale, volts differential
READ = 19.3e-9                # a clock's states are read this long after its rising clk edge (end of its phase 1)
DECIDE = 30e-9                # and its decision in the middle of its phase 2
KB = 1.380649e-23


def die(msg):
    print(f"model_bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        die(f"${name} is not set (run by signoff as a command bench)")
    return v


def inline(path, seen=()):
    """A project file with its project includes inlined (absolute paths; the kit's libraries stay includes)."""
    out = []
    base = os.path.dirname(path)
    for line in open(path).read().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = os.path.normpath(os.path.join(base, m.group(1)))
            if os.path.isfile(inc) and inc.startswith(ROOT):
                if inc in seen:
                    die(f"{path} includes {inc} twice")
                out.append(f"* ---- {os.path.relpath(inc, ROOT)}")
                out += inline(inc, seen + (inc,))
                continue
        out.append(line)
    return out


def spiceinit(work):
    osdi = os.path.join(env("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    files = sorted(f for f in os.listdir(osdi) if f.endswith(".osdi"))
    if "psp103.osdi" not in files:
        die(f"no psp103.osdi in {osdi}")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        f.writelines(f"osdi {osdi}/{x}\n" for x in files)


def simulate(work, bench, done, sub=False, params=None):
    """Run benches/BENCH.sp at this corner; return its printed figures. `done` must be among them. With sub, the
    run has a folder of its own, its log named run.log (as the sign-off tool names it, for a post script). params:
    .param values that override the deck's (written last, before .end)."""
    if sub:
        work = os.path.join(work, bench)
        os.makedirs(work, exist_ok=True)
        spiceinit(work)
    lines = inline(os.path.join(ROOT, "benches", bench + ".sp"))
    deck = [lines[0], open(env("SIGNOFF_HEADER")).read().rstrip(), f".include {env('SIGNOFF_NETLIST')}"] + lines[1:]
    if params:
        end = max(i for i, x in enumerate(deck) if x.strip().lower() == ".end")
        deck[end:end] = [f".param {k}={v}" for k, v in params.items()]
    sp = os.path.join(work, bench + ".sp")
    with open(sp, "w") as f:
        f.write("\n".join(deck) + "\n")
    log = os.path.join(work, "run.log" if sub else bench + ".log")
    # stdout and stderr to files of their own: a note on stderr can land inside a printed line of stdout
    with open(log, "w") as f, open(log + ".err", "w") as e:
        rc = subprocess.run(["ngspice", "-b", sp], cwd=work, stdout=f, stderr=e).returncode
    text = open(log).read()
    figs = dict((m.group(1), float(m.group(2)))
                for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M))
    bad = re.search(r"^.*(error|aborted|timestep too small).*$", text + "\n" + open(log + ".err").read(),
                    re.I | re.M)
    if rc != 0 or bad or done not in figs:
        die(f"{bench} failed at {os.environ.get('SIGNOFF_CORNER')}: rc {rc}, "
            f"{bad.group(0).strip() if bad else 'no ' + done} (log {log})")
    return figs


def table(path):
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[0] < 100:
        die(f"{path}: too few rows")
    return {n: data[:, i] for i, n in enumerate(names)}


def at(t, y, when):
    return np.interp(when, t, y)


# ---- the input of fit_loop: a fixed pseudo-random sequence (a 31-bit LCG, seed 12345) within +/-0.6 ----
N_FIT = 40                    # clocks of fit_loop's record (the deck stops after clock N_FIT + 1)
FIT_FROM = 9                  # the first clock fitted: clocks 1-8 still carry the bench's start-up


def fit_inputs(work):
    s, u = 12345, []
    for _ in range(N_FIT + 2):
        s = (1103515245 * s + 12345) % 2**31
        u.append(round(1.2 * s / 2**31 - 0.6, 4))
    pts_p, pts_n = ["0 {:.5f}".format(0.6 + 0.3 * u[0])], ["0 {:.5f}".format(0.6 - 0.3 * u[0])]
    for k in range(1, len(u)):
        t = 30 + 40 * k            # middle of the phase 2 before clock k
        pts_p += [f"{t}n {0.6 + 0.3 * u[k - 1]:.5f}", f"{t + 0.2:.1f}n {0.6 + 0.3 * u[k]:.5f}"]
        pts_n += [f"{t}n {0.6 - 0.3 * u[k - 1]:.5f}", f"{t + 0.2:.1f}n {0.6 - 0.3 * u[k]:.5f}"]
    with open(os.path.join(work, "fit_u.inc"), "w") as f:
        f.write("* fit_loop's input, written by tools/model_bench.py: u[k] of full scale, 0.6 V common mode\n")
        f.write("vip vips 0 pwl(" + " ".join(pts_p) + ")\n")
        f.write("vin vins 0 pwl(" + " ".join(pts_n) + ")\n")


def step_inc(path, note, names, volts, t_first, tstop):
    """A deck include with the p and n sources (names) of a differential input around 0.6 V: volts[i] a side for clock
    i, each change at t_first + 40 (i - 1) ns with a 200 ps edge; and the run's stop time, .param tstop (ns)."""
    pts_p, pts_n = [f"0 {0.6 + volts[0]:.7f}"], [f"0 {0.6 - volts[0]:.7f}"]
    for i in range(1, len(volts)):
        t = t_first + 40 * (i - 1)
        for pts, s in ((pts_p, 1), (pts_n, -1)):
            pts += [f"{t}n {0.6 + s * volts[i - 1]:.7f}", f"{t + 0.2:.1f}n {0.6 + s * volts[i]:.7f}"]
    with open(path, "w") as f:
        f.write(f"* {note}, written by tools/model_bench.py\n")
        f.write(f".param tstop={tstop}n\n.csparam tstop={{tstop}}\n")
        f.write(f"{names[0]} pwl(" + " ".join(pts_p) + ")\n")
        f.write(f"{names[1]} pwl(" + " ".join(pts_n) + ")\n")


# ---- fit_input's levels: 13 DC levels over +/-0.9 of full scale, each after dp and after dn, in a fixed shuffled order ----
IN_WARM = 3                   # clocks at u = 0 before the first counted level


def input_levels():
    lv = [round(-0.9 + 0.15 * i, 4) for i in range(13)] * 2
    s, order = 777, []
    for _ in lv:
        s = (1103515245 * s + 12345) % 2**31
        order.append(s)
    return [x for _, x in sorted(zip(order, lv))]


def fit_input(work):
    """The input branch's charge against the DC level: h2, h3 of the sampled input (us = u + h2 u^2 + h3 u^3)."""
    lv = [0.0] * IN_WARM + input_levels()
    # each level set in the middle of the phase 2 before its clock (clock k from 10 + 40k ns)
    step_inc(os.path.join(work, "fit_in.inc"), "fit_input's input: one level a clock", ("vip vips 0", "vin vins 0"),
             [0.3 * x for x in lv], 40, 40 * len(lv) + 20)
    simulate(work, "fit_input", "fit_input_done")
    d = table(os.path.join(work, "fit_input.txt"))
    k = np.arange(IN_WARM, len(lv))
    te = (10 + 40 * k) * 1e-9 + 19.7e-9          # 19.7 ns into clock k: the top plate open, the bottom on the input
    if d["time"][-1] < te[-1]:
        die(f"fit_input.txt ends at {d['time'][-1]:.4g} s, before clock {k[-1]}'s read")
    u = at(d["time"], d["ud"], te) / FS
    q = -at(d["time"], d["vd"], te) / FS          # the charge on Cs1 in units of Cs1 x full scale, sign of u
    c = np.polyfit(u, q, 3)                         # c[0] u^3 + c[1] u^2 + c[2] u + c[3]
    res = q - np.polyval(c, u)
    return dict(h2=float(c[1] / c[2]), h3=float(c[0] / c[2])), dict(fit_in_rms=float(np.sqrt(np.mean(res**2))))


def fit_loop(work, vdd, h):
    fit_inputs(work)
    simulate(work, "fit_loop", "fit_loop_done")
    return loop_fit(table(os.path.join(work, "fit_loop.txt")), vdd, h)


def loop_fit(d, vdd, h):
    """Least squares of both integrators' clock-by-clock update on fit_loop's record, with the sampled input's terms
    h2, h3 from fit_input (the loop's record alone cannot resolve them: Design failures)."""
    t = d["time"]
    k = np.arange(1, N_FIT + 2)
    te = (40 + 40 * k) * 1e-9 + READ            # end of phase 1 of clock k
    x1 = at(t, d["x1"], te) / FS
    x2 = at(t, d["x2"], te) / FS
    u = at(t, d["ud"], te) / FS
    if t[-1] < te[-1]:
        die(f"fit_loop.txt ends at {t[-1]:.4g} s, before clock {N_FIT + 1}'s read at {te[-1]:.4g} s")
    v = np.where(at(t, d["v(q)"], (40 + 40 * k) * 1e-9 + DECIDE) > vdd / 2, 1.0, -1.0)
    r = slice(FIT_FROM - 1, N_FIT)            # clocks FIT_FROM..N_FIT, each with its successor
    X1, X2, U, V = x1[r], x2[r], u[r], v[r]
    d1 = 0.25 * (U - V) - 0.0192 * X2
    US = U + h["h2"] * U**2 + h["h3"] * U**3
    A = np.column_stack([X1, US, -V, -X2, np.ones_like(X1), -d1**3, -X1**3])
    c1, res1, *_ = np.linalg.lstsq(A, x1[FIT_FROM:N_FIT + 1] - X1, rcond=None)
    # x2 spans about +/-0.11 of full scale here: its cubic terms (s2, r2) are not resolved and stay 0 (Design failures)
    B = np.column_stack([X2, X1, -V, np.ones_like(X2)])
    c2, res2, *_ = np.linalg.lstsq(B, x2[FIT_FROM:N_FIT + 1] - X2, rcond=None)
    e1 = x1[FIT_FROM:N_FIT + 1] - X1 - A @ c1
    e2 = x2[FIT_FROM:N_FIT + 1] - X2 - B @ c2
    p = dict(p1=1 + c1[0], a1=c1[1], a1d=c1[2], g=c1[3], o1=c1[4], s1=c1[5], r1=c1[6], h2=h["h2"], h3=h["h3"],
             p2=1 + c2[0], a2=c2[1], b2=c2[2], o2=c2[3], s2=0.0, r2=0.0)
    fig = dict(fit1_rms=float(np.sqrt(np.mean(e1**2))), fit2_rms=float(np.sqrt(np.mean(e2**2))),
               x1_peak=float(np.max(np.abs(x1))), x2_peak=float(np.max(np.abs(x2))))
    return p, fig


def fit_swing(work):
    simulate(work, "fit_swing", "fit_swing_done")
    d = table(os.path.join(work, "fit_swing.txt"))
    te = (40 + 40 * np.arange(1, 26)) * 1e-9 + READ
    x1 = at(d["time"], d["x1"], te) / FS
    x2 = at(d["time"], d["x2"], te) / FS
    # held in overload at each side: clocks 7-9 (high) and 23-25 (low)
    up, dn = slice(6, 9), slice(22, 25)
    return dict(c1=float(min(x1[up].mean(), -x1[dn].mean())), c2=float(min(x2[up].mean(), -x2[dn].mean())))


QUANT_EDGE = 0.5e-9              # the StrongARM clock rises this long after clk


def quant_levels(work, levels):
    """fit_quant's input (fit_q.inc): levels[k-1] mV differential for clock k, set in the middle of the phase 2
    before it (200 ps edges); the run stops after the last clock's decision."""
    step_inc(os.path.join(work, "fit_q.inc"), "fit_quant's input", ("vinp inps 0", "vinn inns 0"),
             [5e-4 * x for x in levels], 110, 80 + 40 * len(levels))


def quant_switching(work, vdd, levels, step, missing=None):
    """One fit_quant run: the input (mV) at each rising and each falling switching point, read between two
    successive decided clocks at most `step` mV apart. Without one of each, raise `missing` if given, else stop."""
    quant_levels(work, levels)
    simulate(work, "fit_quant", "fit_quant_done")
    d = table(os.path.join(work, "fit_quant.txt"))
    t = d["time"]
    k = np.arange(2, len(levels) + 1)          # the StrongARM decides from clock 2
    te = (40 + 40 * k) * 1e-9 + QUANT_EDGE
    vin = at(t, d["vd"], te) * 1e3
    q = at(t, d["v(q)"], te + 29.5e-9) > vdd / 2
    lv = np.array(levels)[k - 1]
    rise, fall = [], []
    for i in range(1, len(k)):
        if lv[i] > lv[i - 1] and q[i] and not q[i - 1]:
            rise.append((vin[i - 1] + vin[i]) / 2 if lv[i] - lv[i - 1] <= step + 1e-9 else None)
        if lv[i] < lv[i - 1] and q[i - 1] and not q[i]:
            fall.append((vin[i - 1] + vin[i]) / 2 if lv[i - 1] - lv[i] <= step + 1e-9 else None)
    if len(rise) != 1 or len(fall) != 1 or None in rise + fall:
        msg = (f"{len(rise)} rising and {len(fall)} falling switching points within {step:.2g} mV steps "
               f"(one each expected; log {os.path.join(work, 'fit_quant.log')})")
        if missing:
            raise missing(msg)
        die("fit_quant: " + msg)
    return rise[0], fall[0]


class NotInWindow(Exception):
    pass


def fine_switching(work, vdd, up, down):
    """The fine ramp (0.1 mV a clock): the levels `up` from below, then `down` from above."""
    fine = [up[0] - 0.6, up[0] - 0.6] + up + [max(up[-1], down[0]) + 0.6] + down
    return quant_switching(work, vdd, fine, 0.1 + 1e-6, NotInWindow)


def fit_quant(work, vdd):
    """Offset and hysteresis from the switching points: the fine ramp over +/-0.35 mV (0.1 mV a clock, no level at
    0 mV); where a point lies outside it, a coarse ramp over +/-1.5 mV (0.5 mV a clock) first, then the fine one over
    +/-0.4 mV around each coarse point."""
    win = [0.1 * i + 0.05 for i in range(-4, 4)]
    try:
        rise, fall = fine_switching(work, vdd, win, win[::-1])
    except NotInWindow as e:
        print(f"fit_quant: {e}; coarse ramp first", file=sys.stderr)
        coarse = [-1.5, -1.5] + [-1.0, -0.5, 0.0, 0.5, 1.0, 1.5] + [1.0, 0.5, 0.0, -0.5, -1.0, -1.5]
        r0, f0 = quant_switching(work, vdd, coarse, 0.5)
        win = [0.1 * i for i in range(-4, 5)]
        rise, fall = fine_switching(work, vdd, [r0 + w for w in win], [f0 - w for w in win])
    # switching where x2 + cmp_off + 0.5 hyst v_prev = 0: rising (v_prev = -1) at x2 = hyst/2 - off,
    # falling (v_prev = +1) at x2 = -hyst/2 - off
    return dict(cmp_off=float(-(rise + fall) / 2e3 / FS), hyst=float((rise - fall) / 1e3 / FS))


def noise(work):
    """Amplifier noise per clock (estimate from .noise) and kT/C, in units of full scale."""
    f = {}
    for b, stage in (("int1_noise", "int1"), ("int2_noise", "int2")):
        f.update(simulate(work, b, "temp_c", sub=True))
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise_split.py"), stage],
                           env=dict(os.environ, SIGNOFF_DIR=os.path.join(work, b)), capture_output=True, text=True)
        got = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", r.stdout, re.M))
        if r.returncode != 0 or not got:
            die(f"noise_split {stage}: exit {r.returncode}: {r.stderr.strip()}")
        f.update(got)
    kt = KB * (float(env("SIGNOFF_TEMP")) + 273.15)
    cs1 = f["cs1_pf"] * 1e-12                  # this corner's Cs1, read by int1_noise from the capacitor
    cg, cs2, cd2 = cs1 * 38.4 / 500, cs1 / 4, cs1 / 8   # Cg, Cs2, Cd2 scale with Cs1 (the same MIM, drawn sizes)
    # kT/C of both phases on both sides: Cs1 (and Cg's charge, referred through Cs1) to u; Cs2 and Cd2 to x1
    ktc1 = math.sqrt(4 * kt / cs1 * (1 + cg / cs1)) / FS
    ktc2 = math.sqrt(4 * kt / cs2 * (1 + cd2 / cs2)) / FS
    return dict(ktc1=ktc1, amp1=f["amp1_vn_eq_fs"], ktc2=ktc2, amp2=f["amp2_vn_fs"]), f


def fits(work, swing=False):
    """The model's parameters at this corner; the output swing (fit_swing) only where a run overloads (over)."""
    vdd = float(env("SIGNOFF_VDD"))
    spiceinit(work)
    h, hfig = fit_input(work)
    p, fig = fit_loop(work, vdd, h)
    fig.update(hfig)
    if swing:
        p.update(fit_swing(work))
    p.update(fit_quant(work, vdd))
    n, nfig = noise(work)
    p.update(n)
    fig.update((k, nfig[k]) for k in ("amp1_inband_db", "amp2_inband_db", "ktc_inband_db"))
    return p, fig


def write_params(work, p, **over):
    path = os.path.join(work, "model_params.txt")
    with open(path, "w") as f:
        f.write(f"# fitted at {os.environ.get('SIGNOFF_CORNER')} by tools/model_bench.py\n")
        for k, v in {**p, **over}.items():
            f.write(f"{k} = {v!r}\n" if k == "seed" else f"{k} = {v:.9g}\n")
    return path


def run_model(work, p, n, name, **plus):
    """The model from reset for n counted clocks (model/model_tb.sv) with parameters p and the testbench's plusargs;
    returns its decisions (+1/-1) and its states file (n, u, x1, x2 before the clock's update, v) as arrays."""
    vvp = os.path.join(work, "model.vvp")
    if not os.path.isfile(vvp):
        src = [os.path.join(ROOT, "model", f) for f in ("reudsm_model.sv", "model_tb.sv")]
        r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
        if r.returncode != 0:
            die(f"iverilog: {r.stderr.strip()}")
    out, st = os.path.join(work, name + "_bits.txt"), os.path.join(work, name + "_states.txt")
    args = [f"+{k}={v:.9g}" for k, v in p.items()] + [f"+n={n}", f"+out={out}", f"+states={st}"]
    args += [f"+{k}={v}" for k, v in plus.items()]
    r = subprocess.run(["vvp", "-n", vvp] + args, cwd=work, capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout:
        die(f"vvp ({name}): exit {r.returncode}: {r.stdout[-400:]}{r.stderr[-400:]}")
    bits = open(out).read().split()
    if len(bits) != n or set(bits) - {"0", "1"}:
        die(f"{out}: {len(bits)} decisions, {n} expected, or not 0/1")
    states = np.loadtxt(st, comments="#", ndmin=2)
    if states.shape != (n, 5):
        die(f"{st}: {states.shape} values, ({n}, 5) expected")
    return np.where(np.array(bits) == "1", 1.0, -1.0), states


def transistor_states(work, name, t0, n, vdd):
    """Input, states and decisions of a whole-modulator run (BENCH_states.txt, written by the deck) for n clocks whose
    clk rises at t0 + 40k ns: u[k] and x[k] at the end of phase 1 of clock k, v[k] in its phase 2."""
    d = table(os.path.join(work, name + "_states.txt"))
    t, k = d["time"], np.arange(n)
    tr = t0 + 40e-9 * k + READ
    if tr[-1] > t[-1] or tr[0] < t[0]:
        die(f"{name}_states.txt covers {t[0]:.4g}-{t[-1]:.4g} s, clocks read at {tr[0]:.4g}-{tr[-1]:.4g} s")
    v = np.where(at(t, d["v(dout)"], t0 + 40e-9 * k + DECIDE) > vdd / 2, 1.0, -1.0)
    return at(t, d["ud"], tr) / FS, at(t, d["x1"], tr) / FS, at(t, d["x2"], tr) / FS, v


def write_column(path, values):
    with open(path, "w") as f:
        f.writelines(f"{x:.9g}\n" for x in values)
    return path


def drive(work, quiet, name, u, v, x1_0, x2_0):
    """The model driven by a transistor run's input u[k] and decisions v[k], from its states at clock 0; the model's
    states x1[k], x2[k]."""
    vm, st = run_model(work, dict(quiet, x1_0=x1_0, x2_0=x2_0), len(v), name,
                       inputs=write_column(os.path.join(work, name + "_u.txt"), u),
                       decisions=write_column(os.path.join(work, name + "_v.txt"), v))
    if np.any(vm != v):
        die(f"{name}: the driven model's decisions differ from the ones it was given")
    return st[:, 2], st[:, 3]


def model_sndr(work, p):
    """SNDR at the four fixed bins, noise on (seed 1), beside the ideal loop (tools/model_sndr.py)."""
    params = write_params(work, p, seed=1)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_sndr.py"),
                        os.path.join(work, "sndr"), params], capture_output=True, text=True)
    print(r.stdout, end="")
    if r.returncode != 0:
        die(f"model_sndr: exit {r.returncode}: {r.stderr.strip()}")


def monitor_dc(work):
    """The monitor mode's DC figures from the same fits, noise on (tools/mon_dc.py on model_params.txt)."""
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "mon_dc.py"), os.path.join(work, "mon"),
                        os.path.join(work, "model_params.txt")], capture_output=True, text=True)
    print(r.stdout, end="")
    if r.returncode != 0:
        die(f"mon_dc: exit {r.returncode}: {r.stderr.strip()}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "mod", "over", "loop"):
        die("usage: model_bench.py model|mod|over|loop")
    what, work = sys.argv[1], env("SIGNOFF_DIR")
    if what == "loop":
        spiceinit(work)
        h, hfig = fit_input(work)
        p, fig = fit_loop(work, float(env("SIGNOFF_VDD")), h)
        fig.update(hfig)
    else:
        p, fig = fits(work, swing=(what == "over"))
    fitted = [f"fit_{k} = {v:.6g}" for k, v in p.items()] + [f"{k} = {v:.6g}" for k, v in fig.items()]
    if what == "loop":
        print("\n".join(fitted))
        return
    if what == "model":
        print("\n".join(fitted))
        model_sndr(work, p)
        return
    vdd = float(env("SIGNOFF_VDD"))
    u = float(os.environ.get("SIGNOFF_U", "0.25"))
    at_u = {"u": u} if "SIGNOFF_U" in os.environ else None
    # the model noiseless, as the transistor runs are
    quiet = dict(p, ktc1=0.0, amp1=0.0, ktc2=0.0, amp2=0.0)
    write_params(work, quiet)
    if what == "mod":
        # the transistor modulator once: its own figures, then its input, states and decisions at each clock
        t = simulate(work, "mod", "density", sub=True, params=at_u)
        for k in ("density", "power_mw", "sum_cm_err_mv"):
            print(f"{k} = {t[k]:.6g}")
        ut, x1t, x2t, vt = transistor_states(os.path.join(work, "mod"), "mod", 300e-9, 256, vdd)
        if abs(np.mean(vt > 0) - t["density"]) > 1e-9:
            die(f"mod: {np.sum(vt > 0):.0f} decisions +1 read from the states file, the deck counts "
                f"{256 * t['density']:.0f}")
        # the model in its own loop over the same 256 clocks from reset: the density agreement
        vm, _ = run_model(work, quiet, 256, "loop", dc=u, amp=0)
        dm = float(np.mean(vm > 0))
        print(f"density_model = {dm:.6g}")
        print(f"agree_pct_fs = {100 * abs((2 * dm - 1) - (2 * t['density'] - 1)):.4g}")
        # the model driven by the transistors' input and decisions: the states clock by clock
        x1m, x2m = drive(work, quiet, "driven", ut, vt, x1t[0], x2t[0])
        e1, e2 = x1m - x1t, x2m - x2t
        print(f"x1_peak_fs = {np.max(np.abs(x1t)):.4g}")
        print(f"x2_peak_fs = {np.max(np.abs(x2t)):.4g}")
        print(f"x1_max_err_pct_fs = {100 * np.max(np.abs(e1)):.4g}")
        print(f"x2_max_err_pct_fs = {100 * np.max(np.abs(e2)):.4g}")
        print(f"x1_rms_pct_fs = {100 * np.sqrt(np.mean(e1 ** 2)):.4g}")
        print(f"x2_rms_pct_fs = {100 * np.sqrt(np.mean(e2 ** 2)):.4g}")
        print("\n".join(fitted))
        # the SNDR from the same fits, noise on; then the monitor mode's DC transfer (Cg open, ratio 256)
        model_sndr(work, p)
        monitor_dc(work)
        return
    # over: 32 clocks at +1.2 from the release, then 256 at u; the states side by side
    t = simulate(work, "mod_over", "density", sub=True, params=at_u)
    n_ov, n = 32, 32 + 256
    ut, x1t, x2t, vt = transistor_states(os.path.join(work, "mod_over"), "mod_over", 300e-9, n, vdd)
    x1m, x2m = drive(work, quiet, "driven", ut, vt, x1t[0], x2t[0])
    vm, st = run_model(work, quiet, n, "loop", inputs=write_column(os.path.join(work, "loop_u.txt"),
                                                                   [1.2] * n_ov + [u] * (n - n_ov)))
    print(f"density = {t['density']:.6g}")
    print(f"density_model = {np.mean(vm[n_ov:] > 0):.6g}")
    for name, x1, x2 in (("transistors", x1t, x2t), ("model_driven", x1m, x2m), ("model_loop", st[:, 2], st[:, 3])):
        print(f"x1_peak_{name} = {np.max(np.abs(x1)):.4g}")
        print(f"x2_peak_{name} = {np.max(np.abs(x2)):.4g}")
    print(f"x1_rms_pct_fs = {100 * np.sqrt(np.mean((x1m - x1t) ** 2)):.4g}")
    print(f"x2_rms_pct_fs = {100 * np.sqrt(np.mean((x2m - x2t) ** 2)):.4g}")
    print("\n".join(fitted))
    print("states at the end of phase 1 (full scale 0.6 V): transistors (t), the model driven by their input and "
          "decisions (d), the model in its own loop (m)")
    print("  clock      u   v_t    x1_t    x1_d    x1_m    x2_t    x2_d    x2_m")
    for k in list(range(0, 48)) + list(range(48, n, 16)):
        print(f"  {k:5d} {ut[k]:+6.3f} {vt[k]:+4.0f} {x1t[k]:+7.3f} {x1m[k]:+7.3f} {st[k, 2]:+7.3f} "
              f"{x2t[k]:+7.3f} {x2m[k]:+7.3f} {st[k, 3]:+7.3f}")


if __name__ == "__main__":
    main()
