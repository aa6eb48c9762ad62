#!/usr/bin/env python3
"""Corner and mismatch runs of reudsm's benches, with their tables.

  tools/corners.py corners [-j 2] [--with-mod]   every bench but the whole-modulator ones (unless --with-mod) at the five corners of
                                                 signoff/reudsm.toml and the crossings of signoff/crossings/reudsm_x.toml
  tools/corners.py mc [-j 2] [--samples 20]      cm, ota_offset, quant_offset under mismatch at the five corners
  tools/corners.py corners|mc --tables           the table again from the last runs' logs, nothing run

Tables go to build/corners/table.md and build/mc/table.md and are printed; runs that gave no value are listed too.
"""
import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/reudsm.toml"
CROSSINGS = "signoff/crossings/reudsm_x.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MC_BENCHES = ["cm", "ota_offset", "quant_offset"]


def config_corners(path):
    return [c["name"] for c in tomllib.loads(Path(path).read_text()).get("corner", [])]


def benches(path, long_too=False):
    """The configuration's benches; those given more than the default run time (the whole modulator) only on request."""
    return [b["name"] for b in tomllib.loads(Path(path).read_text()).get("bench", []) if long_too or "minutes" not in b]


def sim(config, names, corner, out, samples=None, rerun=True):
    """One signoff sim at one corner; returns its printed lines (with rerun False, those of the last run's log)."""
    if not rerun:
        log = out.parent / f"{out.name}.log"
        return log.read_text().splitlines()[1:] if log.exists() else []
    cmd = ["signoff", "sim", config, *names, "--corner", corner, "--out", str(out), "-j", "1"]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.log").write_text(" ".join(cmd) + "\n" + text)
    return text.splitlines()


def bench_lines(lines, names):
    """{bench: text after 'BENCH CORNER...:'} from signoff's printout."""
    got = {}
    for line in lines:
        m = re.match(r"^(\S+) (\S+)( mismatch)?: (.*)$", line)
        if m and m.group(1) in names:
            got[m.group(1)] = m.group(4)
    return got


def figures(text):
    """Figures of one bench line: name=value pairs; a value printed as a range (a..b) over one run is a repeated
    measure (a sample of a waveform), not a figure, and is left out."""
    figs = {}
    if "=" not in text or text.startswith("ngspice"):
        return figs
    for part in re.split(r", (?=[A-Za-z_][A-Za-z0-9_]*=)", text):
        if "=" not in part:
            continue
        k, v = part.split("=", 1)
        if ".." in v:
            continue
        figs[k.strip()] = v.strip()
    return figs


def row_lines(lines):
    return {m.group(1): m.group(2) for m in (re.match(r"^row (\S+), (.*)$", l) for l in lines) if m}


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out


def run_corners(args):
    names = benches(CONFIG, args.with_mod)
    plan = [(CONFIG, c) for c in CORNERS] + [(CROSSINGS, c) for c in config_corners(CROSSINGS)]
    top = Path("build/corners")
    with ThreadPoolExecutor(args.j) as pool:
        # --samples 0: nominal runs only (the mismatch rows' benches, cm, run once without mismatch; make mc samples them)
        results = list(pool.map(lambda pc: (pc[1], sim(pc[0], names, pc[1], top / pc[1], 0, not args.tables)), plan))
    cols = [c for c, _ in results]
    figs, rows, fails = {}, {}, []
    for corner, lines in results:
        got = bench_lines(lines, names)
        for b in names:
            text = got.get(b)
            f = figures(text) if text else {}
            if not f:
                fails.append((b, corner, (text or "no output; see build/corners/%s.log" % corner)[:160]))
            for k, v in f.items():
                figs.setdefault(f"{b}.{k}", {})[corner] = v
        for r, verdict in row_lines(lines).items():
            rows.setdefault(r, {})[corner] = verdict
    out = ["# make corners: every bench but mod at the five corners and the crossings (schematic)", "",
           "Corners: " + ", ".join(CORNERS) + " (signoff/reudsm.toml); crossings: "
           + ", ".join(config_corners(CROSSINGS)) + f" ({CROSSINGS}).", "", "## Figures", ""]
    out += table(["figure"] + cols, [[k] + [figs[k].get(c, "-") for c in cols] for k in sorted(figs)])
    out += ["", "## Rows (signoff's verdict at each corner)", ""]
    def short(v):
        """signoff's status word (met, missed, not measured) and the value, from 'STATUS[ on the schematic]: TEXT'."""
        status, _, text = v.partition(": ")
        word = status.replace(" on the schematic", "")
        if word == "not measured":
            return "NOT MEASURED"
        return ("MISSED " if word == "missed" else word + " ") + text.split(" (")[0]
    out += table(["row"] + cols, [[r] + [short(rows[r][c]) if c in rows[r] else "-" for c in cols] for r in sorted(rows)])
    out += ["", "## Runs that gave no value", ""]
    out += [f"- {b} at {c}: {t}" for b, c, t in fails] or ["- none"]
    (top / "table.md").write_text("\n".join(out) + "\n")
    print("\n".join(out))


def stats(vals):
    n = len(vals)
    mean = sum(vals) / n
    sd = math.sqrt(sum((v - mean) ** 2 for v in vals) / (n - 1)) if n > 1 else 0.0
    worst = max(vals, key=abs)
    return mean, sd, worst


def run_mc(args):
    top = Path("build/mc")
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda c: (c, sim(CONFIG, args.benches, c, top / c, args.samples, not args.tables)), CORNERS))
    rows, fails = [], []
    for corner, lines in results:
        got = bench_lines(lines, args.benches)
        for b in args.benches:
            runs = sorted((top / corner / "spec" / b).glob(f"{corner}_sample_*/run.log"))
            # figures are the deck's print lines, "name = value"; meas lines are padded, and a search's repeat
            vals, bad = {}, []
            for log in runs:
                text = log.read_text(errors="replace")
                got_run = dict(re.findall(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", text, re.M))
                why = re.search(r"(Timestep too small.*|aborted.*|^Error.*)", text, re.M)
                if why:  # an aborted analysis leaves the figures of the ones before it: the sample is void
                    got_run = {}
                if not got_run:
                    bad.append(log.parent.name)
                    fails.append((b, corner, log.parent.name, why.group(1)[:120] if why else "no figure printed"))
                for k, v in got_run.items():
                    vals.setdefault(k, []).append(float(v))
            for k, v in vals.items():
                mean, sd, worst = stats(v)
                rows.append([f"{b}.{k}", corner, f"{len(v)} of {len(runs)}", f"{mean:.3g}", f"{sd:.3g}", f"{worst:.3g}"])
            if not runs:
                fails.append((b, corner, "-", (got.get(b) or "no output")[:160]))
    out = [f"# make mc: {', '.join(args.benches)} with {args.samples} fixed-seed mismatch samples (schematic)", "",
           "worst = the sample farthest from zero, signed.", ""]
    out += table(["figure", "corner", "samples", "mean", "sd", "worst"], rows)
    out += ["", "## Samples that gave no value", ""]
    out += [f"- {b} at {c} {s}: {t}" for b, c, s, t in fails] or ["- none"]
    (top / "table.md").write_text("\n".join(out) + "\n")
    print("\n".join(out))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["corners", "mc"])
    ap.add_argument("-j", type=int, default=2, help="signoff runs at once, one core each")
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("--benches", nargs="+", default=MC_BENCHES, help="mc: these benches (default: %(default)s)")
    ap.add_argument("--tables", action="store_true", help="rebuild the table from the last runs' logs, run nothing")
    ap.add_argument("--with-mod", action="store_true", help="corners: run the whole-modulator benches too (about 10 minutes a corner each)")
    args = ap.parse_args()
    (run_corners if args.what == "corners" else run_mc)(args)


if __name__ == "__main__":
    sys.exit(main())
