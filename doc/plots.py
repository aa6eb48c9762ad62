"""plots: the datasheet's plots (doc/*.png) from the benches that `make test` or `signoff sim` last ran (make plots).

  doc/int1_ac_loop.png   ota1's loop gain in integ1, tt (int1_ac's deck rerun with one line more that writes it)
  doc/mod_states.png     x1, x2 and dout over the first 40 counted clocks, tt (the states that mod's deck wrote)
  doc/model_spectrum.png the model's spectrum at ss_cold at its worst judged bin, beside the ideal loop's (mod's
                         SNDR records)
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "plots"


def run_folder(bench, corner="tt"):
    """The folder of `make test` (signoff run), else that of `signoff sim` for this bench."""
    for folder in (ROOT / "build" / "signoff" / "reudsm", ROOT / "build" / "signoff" / f"reudsm.sim.{bench}"):
        deck = folder / "spec" / bench / corner / "run.sp"
        if deck.exists():
            return folder, deck
    sys.exit(f"plots: no run of {bench} at {corner}; run `make test` or `make bench B={bench}` first")


def rerun(bench, edit, corner="tt"):
    """Copy the bench's deck, let edit() change its text, run ngspice and return the folder."""
    folder, deck = run_folder(bench, corner)
    work = OUT / bench
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(deck.parent / "cells.spice", work / "cells.spice")
    (work / "plot.sp").write_text(edit(deck.read_text()))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=work, env=env, capture_output=True, text=True)
    if done.returncode != 0 or "Error" in done.stdout:
        sys.exit(f"plots: ngspice failed for {bench}; see {work}/plot.sp\n{done.stdout[-2000:]}")
    return work


def columns(path):
    """wrdata writes x y pairs for each vector side by side; returns the x column and each y column."""
    data = np.loadtxt(path)
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1], 2)]


def loop_gain():
    def edit(text):
        line = "wrdata loop.txt db(tl) tl_ph\n"
        return re.sub(r"(?m)^\.endc", line + ".endc", text, count=1)

    work = rerun("int1_ac", edit)
    f, (mag, ph) = columns(work / "loop.txt")
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    a.semilogx(f, mag)
    a.axhline(0, color="grey", lw=0.5)
    a.set_ylabel("|T| (dB)")
    a.set_title("ota1 in integ1, phase 2: differential loop gain (int1_ac, tt, ota1 extracted)", fontsize=9)
    b.semilogx(f, ph)
    b.axhline(-180, color="grey", lw=0.5)
    b.set_ylabel("phase (deg)")
    b.set_xlabel("frequency (Hz)")
    for axis in (a, b):
        axis.grid(True, which="both", lw=0.3)
        axis.set_xlim(1e3, 1e10)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "int1_ac_loop.png", dpi=90)


def mod_folder(corner):
    """The mod bench's folder at a corner from `make test` (signoff run), else from `signoff sim`."""
    for folder in (ROOT / "build" / "signoff" / "reudsm", ROOT / "build" / "signoff" / "reudsm.sim.mod"):
        work = folder / "spec" / "mod" / corner
        if (work / "command.log").exists():
            return work
    sys.exit(f"plots: no run of the mod bench at {corner}; run `make test` or `make bench B=mod C={corner}` first")


def states():
    path = mod_folder("tt") / "mod" / "mod_states.txt"
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    t, x1, x2, dout = (data[:, names.index(n)] for n in ("time", "x1", "x2", "v(dout)"))
    keep = (t >= 280e-9) & (t <= 1940e-9)
    t = (t[keep] - 300e-9) / 40e-9
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    a.plot(t, x1[keep], label="x1 (V, differential)")
    a.plot(t, x2[keep], label="x2 (V, differential)")
    a.legend(fontsize=8)
    a.set_title("the modulator at u = +0.25: states and decision (mod, tt, ota1 and ota2 extracted)", fontsize=9)
    b.plot(t, dout[keep])
    b.set_ylabel("dout (V)")
    b.set_xlabel("clocks after the first counted p1")
    for axis in (a, b):
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "mod_states.png", dpi=90)


def spectrum(corner="ss_cold"):
    """The model's bitstream spectrum at its worst judged bin, and the ideal loop's at the same bin (no rerun)."""
    sys.path.insert(0, str(ROOT / "tools"))
    import sndr  # noqa: E402
    work = mod_folder(corner)
    figs = dict(re.findall(r"^(sndr_bin\d+_db) = ([-0-9.]+)$", (work / "command.log").read_text(), re.M))
    if not figs:
        sys.exit(f"plots: {work}/command.log holds no sndr_bin figures")
    name = min(figs, key=lambda k: float(figs[k]))
    k = int(re.search(r"\d+", name).group(0))
    n = 8192
    fig, axis = plt.subplots(figsize=(7, 3.6))
    f = np.arange(n // 2 + 1) * 25e6 / n
    for tag, colour in (("ideal", "0.6"), ("model", "C0")):
        x = sndr.read_bits(str(work / "sndr" / f"{tag}_bin{k}.txt"), n)
        w = np.blackman(n + 1)[:-1]
        spec = np.abs(np.fft.rfft(x * w)) ** 2
        spec_db = 10 * np.log10(spec / spec[k] + 1e-30)
        label = f"{tag} ({sndr.sndr_db(x, k):.1f} dB SNDR)"
        axis.semilogx(f[1:], spec_db[1:], color=colour, lw=0.6, label=label)
    axis.axvline(25e6 / 64, color="k", lw=0.6, ls="--")
    axis.text(25e6 / 64 * 1.05, -20, "band edge 390.6 kHz", fontsize=7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB below the tone")
    axis.set_ylim(-130, 30)
    axis.set_title(f"model bitstream, {corner}, -6 dBFS at bin {k} ({k * 25e6 / n / 1e3:.1f} kHz), 8192 clocks, "
                   f"Blackman\nparameters fitted at {corner} (ota1 and ota2 extracted, the rest schematic)", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "model_spectrum.png", dpi=90)


if __name__ == "__main__":
    loop_gain()
    states()
    spectrum()
