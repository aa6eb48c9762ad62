#!/usr/bin/env python3
"""dc_words: what the power manager reads from the tone mode's words, for each corner's fitted model.

Usage: python3 tools/dc_words.py --out DIR [-j N] PARAMS [PARAMS ...]
  PARAMS  model parameter files as tools/model_bench.py writes them (its first comment names the corner), one table each
  DIR     the work folder (records, words); N parallel runs (default 2)
Prints dc_*, idle_*, band_* and levels_* figures as `name = value`, units in the name, beside the ideal loop's.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.dont_write_bytecode = True                     # importing the tools leaves no __pycache__ in the tree
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_sndr  # noqa: E402
import sndr  # noqa: E402

FS_UV = 0.6e6                       # full scale, uV differential
R = 32                              # decimation ratio
CODE = 32768.0                      # word for u = 1
SKIP = 2                            # start-up words, never valid
SETTLE = 2                          # valid words dropped after reset before a record counts

DC_LEVELS = np.linspace(-0.9, 0.9, 41)
DC_WORDS = 256
IDLE_U = (0.0, 0.001, 0.003, 0.01, -0.01)
IDLE_WORDS = 1024
IDLE_LO, IDLE_HI, IDLE_HALF, IDLE_FLOOR = 6, 506, 3, 32
BAND_BINS = (17, 33, 49, 65, 81, 97, 113, 125)        # of 8192 clocks (3.052 kHz a bin); odd: coherent in 256 words
BAND_N, BAND_AMP = 8192, 0.5
LEVELS_U = (0.75, -0.75, 0.9, -0.9)
LEVELS_WORDS = 2048

MODEL_SV = [os.path.join(ROOT, "model", f) for f in ("reudsm_model.sv", "model_tb.sv")]
DECIM_SV = os.path.join(ROOT, "rtl", "reudsm_decim.sv")

# The decimator driver: a bitstream file (one 0/1 a line) through reudsm_decim at the ratio +mode= sets (0: 32, the
# default; 1: 256), each valid word written as "clock word"; reset for 3 clocks first, one clock after the last sample
# strobes the last word. tools/mon_dc.py runs it too.
DRIVER = r"""// words_drv: a bitstream file through reudsm_decim (written by tools/dc_words.py or tools/mon_dc.py)
`timescale 1ns / 1ps
module words_drv;
    logic clk = 1'b0, rst = 1'b1, din = 1'b1, mode = 1'b0, valid;
    logic signed [15:0] w;
    integer fi, fo, r, b, n = 0, e = 0, nw = 0, md = 0;
    string fin, fout;
    reudsm_decim dut (.clk(clk), .rst(rst), .mode(mode), .din(din), .dout_word(w), .valid(valid));
    always #20 clk = ~clk;
    always @(posedge clk) if (!rst) e = e + 1;
    always @(negedge clk) begin
        if (^{w, valid} === 1'bx) $fatal(1, "words_drv: unknown output after clock %0d", e - 1);
        if (valid) begin
            $fdisplay(fo, "%0d %0d", e - 1, w);
            nw = nw + 1;
        end
    end
    initial begin
        if (!$value$plusargs("in=%s", fin) || !$value$plusargs("out=%s", fout)) $fatal(1, "words_drv: +in= +out=");
        void'($value$plusargs("mode=%d", md));
        mode = (md != 0);
        fi = $fopen(fin, "r");
        if (fi == 0) $fatal(1, "words_drv: cannot read %s", fin);
        fo = $fopen(fout, "w");
        if (fo == 0) $fatal(1, "words_drv: cannot write %s", fout);
        repeat (3) @(negedge clk);
        r = $fscanf(fi, "%d\n", b);
        while (r == 1) begin
            if (b != 0 && b != 1) $fatal(1, "words_drv: sample %0d of %s is %0d", n, fin, b);
            rst = 1'b0;
            din = b;
            n = n + 1;
            @(negedge clk);
            r = $fscanf(fi, "%d\n", b);
        end
        if (!$feof(fi)) $fatal(1, "words_drv: %s: unreadable after sample %0d", fin, n);
        din = 1'b0;
        @(negedge clk);
        $fdisplay(fo, "# samples %0d words %0d", n, nw);
        $fclose(fo);
        $finish;
    end
endmodule
"""


class Failure(Exception):
    pass


def run(cmd, cwd):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if r.returncode != 0 or "$fatal" in r.stdout or "FATAL" in r.stdout.upper():
        raise Failure(f"{' '.join(cmd[:3])} ...: exit {r.returncode}\n{r.stdout[-600:]}{r.stderr[-600:]}")


def corner_of(path):
    with open(path) as f:
        m = re.match(r"#\s*fitted at (\S+)", f.readline())
    return m.group(1) if m and m.group(1) != "None" else os.path.basename(os.path.dirname(os.path.abspath(path)))


class Loop:
    """One set of model parameters (empty: the ideal loop), its compiled benches and its records."""

    def __init__(self, work, params):
        self.work, self.params = work, params
        self.seed = int(params.get("seed", "1"))
        os.makedirs(work, exist_ok=True)
        self.model_vvp = os.path.join(work, "model.vvp")
        self.drv_vvp = os.path.join(work, "words_drv.vvp")
        drv = os.path.join(work, "words_drv.sv")
        with open(drv, "w") as f:
            f.write(DRIVER)
        run(["iverilog", "-g2012", "-o", self.model_vvp] + MODEL_SV, work)
        run(["iverilog", "-g2012", "-o", self.drv_vvp, "-s", "words_drv", drv, DECIM_SV], work)

    def record(self, tag, index, n, dc=0.0, amp=0.0, bin_=0.0):
        """n clocks of the model from reset; the bitstream (+/-1) and the valid words (codes) with their indices."""
        bits_f = os.path.join(self.work, f"{tag}.bits")
        words_f = os.path.join(self.work, f"{tag}.words")
        for f in (bits_f, words_f):
            if os.path.exists(f):
                os.remove(f)
        plus = [f"+{k}={v}" for k, v in self.params.items() if k != "seed"] + [f"+seed={self.seed + index}"]
        run(["vvp", "-n", self.model_vvp, f"+out={bits_f}", f"+n={n}", f"+dc={dc!r}", f"+amp={amp!r}",
             f"+bin={bin_!r}"] + plus, self.work)
        bits = sndr.read_bits(bits_f, n)
        run(["vvp", "-n", self.drv_vvp, f"+in={bits_f}", f"+out={words_f}"], self.work)
        with open(words_f) as f:
            lines = f.read().splitlines()
        if not lines or lines[-1] != f"# samples {n} words {n // R - SKIP}":
            raise Failure(f"{words_f}: ends {lines[-1:]!r}, expected '# samples {n} words {n // R - SKIP}'")
        try:
            pairs = np.array([[int(t) for t in s.split()] for s in lines[:-1]])
        except ValueError:
            raise Failure(f"{words_f}: a line is not `clock word`") from None
        k = np.arange(SKIP, n // R)
        if pairs.shape != (len(k), 2) or np.any(pairs[:, 0] != R * k + R):
            raise Failure(f"{words_f}: words not at clocks 32k + 32 for k = {SKIP}..{n // R - 1}")
        return bits, pairs[:, 1].astype(float), k


def rms(x):
    return float(np.sqrt(np.mean(np.square(x))))


def line(u, y):
    """Best straight line y = m u + b (least squares); the largest deviation from it, referred to the input."""
    m, b = np.polyfit(u, y, 1)
    return m, b, float(np.max(np.abs(y - (m * u + b))) / m)


def lobe_dbfs(p, nsum_w2, n):
    """Power of 7-bin sums (window power normalised) in dBFS: a full-scale sine reads 0."""
    return 10 * np.log10(np.maximum(4 * p / (n * nsum_w2), 1e-30))


def spur(words):
    """Largest spur of a word record: dBFS, kHz, height above the local floor (dB)."""
    n = len(words)
    x = words / CODE
    x = x - x.mean()
    w = 0.42 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n) + 0.08 * np.cos(4 * np.pi * np.arange(n) / n)
    p = np.abs(np.fft.rfft(x * w)) ** 2
    c = np.convolve(p, np.ones(2 * IDLE_HALF + 1), mode="same")      # c[j]: bins j-3..j+3
    s = lobe_dbfs(c, np.sum(w ** 2), n)
    j = IDLE_LO + int(np.argmax(s[IDLE_LO:IDLE_HI + 1]))
    floor = np.median(s[max(IDLE_LO, j - IDLE_FLOOR):j + IDLE_FLOOR + 1])
    return float(s[j]), j * 25e6 / R / n, float(s[j] - floor)


def figures(loop, jobs):
    """Every figure of one loop, as an ordered list of (name, value, format)."""
    plan = []                                             # (tag, n, dc, amp, bin)
    n_dc = R * (SKIP + SETTLE + DC_WORDS)
    plan += [(f"dc{i:02d}", n_dc, float(u), 0.0, 0.0) for i, u in enumerate(DC_LEVELS)]
    n_idle = R * (SKIP + SETTLE + IDLE_WORDS)
    plan += [(f"idle{i}", n_idle, u, 0.0, 0.0) for i, u in enumerate(IDLE_U)]
    n_band = BAND_N + R * (SKIP + SETTLE)                 # the last 8192 clocks count; the tone is coherent in them
    plan += [(f"band{k}", n_band, 0.0, BAND_AMP, k * n_band / BAND_N) for k in BAND_BINS]
    n_lev = R * (SKIP + SETTLE + LEVELS_WORDS)
    plan += [(f"lev{i}", n_lev, u, 0.0, 0.0) for i, u in enumerate(LEVELS_U)]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(loop.record, tag, i, n, dc, amp, b) for i, (tag, n, dc, amp, b) in enumerate(plan)]
        recs = dict((p[0], f.result()) for p, f in zip(plan, futs))
    counted = lambda tag: recs[tag][1][SETTLE:]          # noqa: E731  valid words after the settling ones

    out = []
    # DC transfer: the best line over +/-0.9 and +/-0.5, the largest deviation from it, the word noise (pooled, worst)
    means = np.array([counted(f"dc{i:02d}").mean() / CODE for i in range(len(DC_LEVELS))])
    sds = np.array([counted(f"dc{i:02d}").std(ddof=1) / CODE for i in range(len(DC_LEVELS))])
    m9, b9, dev9 = line(DC_LEVELS, means)
    inner = np.abs(DC_LEVELS) <= 0.5 + 1e-9
    m5, b5, dev5 = line(DC_LEVELS[inner], means[inner])
    out += [("dc_gain_err_pct", 100 * (m9 - 1), "%.4f"),
            ("dc_offset_uv", FS_UV * b9 / m9, "%.1f"),
            ("dc_max_dev_0p9_uv", FS_UV * dev9, "%.1f"),
            ("dc_gain_err_0p5_pct", 100 * (m5 - 1), "%.4f"),
            ("dc_max_dev_0p5_uv", FS_UV * dev5, "%.1f"),
            ("dc_word_noise_rms_uv", FS_UV * rms(sds) / m9, "%.1f"),
            ("dc_word_noise_worst_uv", FS_UV * sds.max() / m9, "%.1f"),
            ("dc_word_noise_worst_at_u", DC_LEVELS[int(np.argmax(sds))], "%+.3f")]
    # idle tones: the largest 7-bin spur (bins 6-506 of 1024), dBFS, and its height above the median within +/-32 bins
    for i, u in enumerate(IDLE_U):
        lvl, f, above = spur(counted(f"idle{i}"))
        name = f"idle_u{'m' if u < 0 else 'p'}{abs(u):g}".replace(".", "p")
        out += [(f"{name}_spur_dbfs", lvl, "%.1f"), (f"{name}_spur_khz", f / 1e3, "%.2f"),
                (f"{name}_spur_above_floor_db", above, "%.1f")]
    # usable band of the words (their whole 0-390.6 kHz band), beside the bitstream's SNDR in the same band
    for k in BAND_BINS:
        bits, words, _ = recs[f"band{k}"]
        w = words[-(BAND_N // R):] / CODE                 # the last 256 words: clocks n - 8192 .. n - 1
        s_words = sndr.sndr_db(w, k, 1)
        s_bits = sndr.sndr_db(bits[-BAND_N:], k, R)
        nw = len(w)
        win = 0.42 - 0.5 * np.cos(2 * np.pi * np.arange(nw) / nw) + 0.08 * np.cos(4 * np.pi * np.arange(nw) / nw)
        p = np.abs(np.fft.rfft(w * win)) ** 2
        tone = lobe_dbfs(p[k - 4:k + 5].sum(), np.sum(win ** 2), nw)
        name = f"band_{k * 25e3 / BAND_N:05.1f}khz".replace(".", "p")
        out += [(f"{name}_words_sndr_db", s_words, "%.2f"), (f"{name}_words_tone_dbfs", tone, "%.2f"),
                (f"{name}_bits_sndr_db", s_bits, "%.2f")]
    # long DC records for make levels
    for i, u in enumerate(LEVELS_U):
        y = counted(f"lev{i}")
        name = f"levels_u{'m' if u < 0 else 'p'}{abs(u):g}".replace(".", "p")
        out += [(f"{name}_mean_word", y.mean(), "%.2f"),
                (f"{name}_err_uv", FS_UV * (y.mean() / CODE - u), "%.1f"),
                (f"{name}_err_pct_of_u", 100 * (y.mean() / CODE - u) / u, "%.4f"),
                (f"{name}_word_noise_uv", FS_UV * y.std(ddof=1) / CODE, "%.1f")]
    for name, v, fmt in out:
        if not np.isfinite(v):
            raise Failure(f"{name} is not a number ({v})")
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("params", nargs="*")
    a = ap.parse_args(argv[1:])
    try:
        if not a.params:
            raise Failure("no parameter file given (make words P='FILE ...')")
        for p in a.params:
            if not os.path.isfile(p):
                raise Failure(f"{p}: no such parameter file")
        sets = [(p, corner_of(p), model_sndr.read_params(p)) for p in a.params]
        out = os.path.abspath(a.out)
        ideal = figures(Loop(os.path.join(out, "ideal"), {}), a.j)
        tables = [(p, c, figures(Loop(os.path.join(out, f"{i}_{c}"), params), a.j))
                  for i, (p, c, params) in enumerate(sets)]
    except (Failure, OSError, ValueError, model_sndr.Failure) as e:
        print(f"dc_words: {e}", file=sys.stderr)
        return 1
    print("# model: the bitstream, model/reudsm_model.sv (model/model_tb.sv, Icarus) with each file's fitted")
    print("#        parameters and noise on; ideal_*: the same model with no parameters (ideal loop, noiseless)")
    print("# RTL:   every word, rtl/reudsm_decim.sv in Icarus (decimate by 32, valid words only)")
    print("# u in units of full scale, +/-0.6 V differential; uV input-referred")
    for p, c, fig in tables:
        print(f"# corner {c}: {p}")
        print(f"corner = {c}")
        for (name, v, fmt), (_, vi, _) in zip(fig, ideal):
            print(f"{name} = {fmt % v}")
            print(f"ideal_{name} = {fmt % vi}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
