#!/usr/bin/env python3
"""mon_dc: the monitor mode's DC transfer from the fitted model: gain error, deviation from the best line, word noise.

Usage: python3 tools/mon_dc.py DIR PARAMS
  DIR     work folder (created if missing): the compiled benches, bitstreams and words
  PARAMS  model parameter file as tools/model_bench.py writes it (`name = value` lines)
The model with Cg open (g = 0), its noise on, from reset at each DC level over +/-0.75 of full scale; every word from
rtl/reudsm_decim.sv in Icarus with `mode` high (ratio 256, 16-bit words, 18.31 uV a code). Prints mon_* figures as
`name = value`, units in the name; the same for the ideal loop (mon_ideal_*).
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.dont_write_bytecode = True                     # importing the tools leaves no __pycache__ in the tree
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from dc_words import DRIVER  # noqa: E402  (the decimator driver, run here with +mode=1)
MODEL_SV = [os.path.join(ROOT, "model", f) for f in ("reudsm_model.sv", "model_tb.sv")]
DECIM_SV = os.path.join(ROOT, "rtl", "reudsm_decim.sv")

FS_UV = 0.6e6                      # full scale, uV differential
R = 256                            # decimation ratio in the monitor mode
CODE = 32768.0                     # word for u = 1
SKIP = 2                           # words after reset whose windows reach back before it: never valid
SETTLE = 1                         # valid words dropped while the loop leaves its reset state
WORDS = 48                         # words counted at each level
LEVELS = np.linspace(-0.75, 0.75, 13)
NOISE = ("ktc1", "amp1", "ktc2", "amp2")


def die(msg):
    print(f"mon_dc: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, cwd):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout.upper():
        die(f"{' '.join(cmd[:3])} ...: exit {r.returncode}\n{r.stdout[-600:]}{r.stderr[-600:]}")


def read_params(path):
    p = {}
    for i, line in enumerate(open(path), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            m = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
            if not m:
                die(f"{path}:{i}: not a `name = value` line")
            p[m.group(1)] = m.group(2)
    return p


def words(work, model_vvp, drv_vvp, params, tag, u, seed):
    """The valid words of one DC record at u from reset (model, then the RTL at ratio 256)."""
    n = R * (SKIP + SETTLE + WORDS)
    bits, out = os.path.join(work, tag + ".bits"), os.path.join(work, tag + ".words")
    plus = [f"+{k}={v}" for k, v in params.items() if k != "seed"] + [f"+seed={seed}"]
    run(["vvp", "-n", model_vvp, f"+out={bits}", f"+n={n}", f"+dc={float(u)!r}", "+amp=0"] + plus, work)
    run(["vvp", "-n", drv_vvp, f"+in={bits}", f"+out={out}", "+mode=1"], work)
    lines = open(out).read().splitlines()
    if not lines or lines[-1] != f"# samples {n} words {n // R - SKIP}":
        die(f"{out}: ends {lines[-1:]!r}, expected '# samples {n} words {n // R - SKIP}'")
    pairs = np.array([[int(t) for t in s.split()] for s in lines[:-1]])
    k = np.arange(SKIP, n // R)
    if pairs.shape != (len(k), 2) or np.any(pairs[:, 0] != R * k + R):
        die(f"{out}: valid words not at clocks 256k + 256 for k = {SKIP}..{n // R - 1}")
    return pairs[SETTLE:, 1].astype(float)


def figures(work, model_vvp, drv_vvp, params, tag):
    """Gain error (%), largest deviation from the best line (uV), offset (uV) and rms word noise (uV)."""
    means, spread = [], []
    for i, u in enumerate(LEVELS):
        w = words(work, model_vvp, drv_vvp, params, f"{tag}_{i}", u, 1 + i)
        means.append(w.mean() / CODE * FS_UV)
        spread.append(w - w.mean())
    x, y = LEVELS * FS_UV, np.array(means)
    slope, icpt = np.polyfit(x, y, 1)
    dev = y - (slope * x + icpt)
    noise = np.sqrt(np.sum(np.concatenate(spread) ** 2) / (len(LEVELS) * (WORDS - 1))) / CODE * FS_UV
    return dict(gain_err_pct=100 * abs(slope - 1), gain_pct=100 * (slope - 1), inl_uv=np.max(np.abs(dev)),
                offset_uv=icpt, noise_uv=noise)


def main(argv):
    if len(argv) != 3:
        die(__doc__)
    work, params = os.path.abspath(argv[1]), read_params(argv[2])
    os.makedirs(work, exist_ok=True)
    model_vvp, drv_vvp = os.path.join(work, "model.vvp"), os.path.join(work, "words_drv.vvp")
    with open(os.path.join(work, "words_drv.sv"), "w") as f:
        f.write(DRIVER)
    run(["iverilog", "-g2012", "-o", model_vvp] + MODEL_SV, work)
    run(["iverilog", "-g2012", "-o", drv_vvp, "-s", "words_drv", os.path.join(work, "words_drv.sv"), DECIM_SV], work)
    params = dict(params, g="0")                                      # the monitor mode holds Cg's switches open
    if any(float(params.get(k, "0")) == 0.0 for k in NOISE):
        die(f"{argv[2]}: the word noise needs {', '.join(NOISE)} fitted (noise on)")
    got = figures(work, model_vvp, drv_vvp, params, "fit")
    ideal = figures(work, model_vvp, drv_vvp, {k: params[k] for k in NOISE} | {"g": "0"}, "ideal")
    for k, v in got.items():
        print(f"mon_{k} = {v:.4g}")
    for k, v in ideal.items():
        print(f"mon_ideal_{k} = {v:.4g}")


if __name__ == "__main__":
    main(sys.argv)
