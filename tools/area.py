#!/usr/bin/env python3
"""area: the modulator's area, ota1 and ota2 as drawn, every other block an estimate (make area).

Usage: python3 tools/area.py   (prints a table by block and area_um2)
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def num(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def netlists():
    files = [os.path.join(ROOT, "build", "cells", f) for f in sorted(os.listdir(os.path.join(ROOT, "build", "cells")))
             if f.endswith(".spice") and not f.endswith("_lvs.spice")]
    files += [os.path.join(ROOT, "netlists", f) for f in sorted(os.listdir(os.path.join(ROOT, "netlists")))]
    subs, cur = {}, None
    for path in files:
        lines = open(path).read().replace("\n+", " ").splitlines()
        for line in lines:
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                cur = t[1]
                subs.setdefault(cur, [])
                continue
            if t[0].lower() == ".ends":
                cur = None
                continue
            if cur and t[0][0] in "xX":
                pos = [x for x in t[1:] if "=" not in x]
                par = dict(x.split("=", 1) for x in t[1:] if "=" in x)
                subs[cur].append((pos[-1], {k.lower(): v for k, v in par.items()}))
    return subs


def lef_sizes():
    sizes, name = {}, None
    for line in open(LEF):
        m = re.match(r"MACRO (\S+)", line)
        if m:
            name = m.group(1)
        m = re.match(r"\s+SIZE ([0-9.]+) BY ([0-9.]+)", line)
        if m and name:
            sizes[name] = float(m.group(1)) * float(m.group(2))
    return sizes


# Footprints from the kit's rules in round numbers; the estimate multiplies devices by the drawn OTAs' overhead.
def footprint(model, p, lef):
    m = float(p.get("m", "1"))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        w, l, ng = num(p["w"]) * 1e6, num(p["l"]) * 1e6, float(p.get("ng", "1"))
        # contacted source/drain 0.48 um beside each finger, 0.3 um of poly end cap on each side
        return m * (w / ng + 0.6) * (ng * (l + 0.48) + 0.48), "devices"
    if model == "cap_cmim":
        # 0.6 um of bottom plate around the top plate
        return m * (num(p["w"]) * 1e6 + 1.2) * (num(p["l"]) * 1e6 + 1.2), "capacitors"
    if model in ("rppd", "rhigh"):
        # contact heads and the marker's margin
        return m * (num(p["w"]) * 1e6 + 1.0) * (num(p["l"]) * 1e6 + 1.5), "devices"
    if model in lef:
        return m * lef[model], "logic cells"
    if model == "cparasitic":
        return 0.0, "devices"
    raise SystemExit(f"area: no footprint for {model}")


def total(sub, subs, lef, memo):
    if sub in memo:
        return memo[sub]
    acc = {"devices": 0.0, "capacitors": 0.0, "logic cells": 0.0}
    for model, p in subs[sub]:
        if model in subs and model not in lef:
            inner = total(model, subs, lef, memo)
            for k in acc:
                acc[k] += float(p.get("m", "1")) * inner[k]
        else:
            a, kind = footprint(model, p, lef)
            acc[kind] += a
    memo[sub] = acc
    return acc


DRAWN = ("ota1", "ota2")


def drawn(cell):
    import klayout.db as db
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "layout", f"{cell}.gds"))
    top = layout.top_cell()
    return top.dbbox().width() * top.dbbox().height()


def count(sub, cell, subs):
    """Instances of cell anywhere under sub."""
    if sub == cell:
        return 1
    return sum(float(p.get("m", "1")) * count(model, cell, subs) for model, p in subs.get(sub, []) if model in subs)


def main():
    subs, lef = netlists(), lef_sizes()
    memo = {}
    area = {c: drawn(c) for c in DRAWN}
    fp = {c: total(c, subs, lef, memo) for c in DRAWN}
    ratio = sum(area[c] - fp[c]["capacitors"] for c in DRAWN) / sum(fp[c]["devices"] for c in DRAWN)
    top = [(model, p) for model, p in subs["modulator"] if model in subs]
    rows, whole = [], 0.0
    for model, p in top:
        f = total(model, subs, lef, memo)
        n = {c: count(model, c, subs) for c in DRAWN}
        est = ((f["devices"] - sum(n[c] * fp[c]["devices"] for c in DRAWN)) * ratio + f["logic cells"] / 0.7
               + f["capacitors"] - sum(n[c] * fp[c]["capacitors"] for c in DRAWN) + sum(n[c] * area[c] for c in DRAWN))
        rows.append((model, f["devices"], f["capacitors"], f["logic cells"], est, [c for c in DRAWN if n[c]]))
        whole += est
    for c in DRAWN:
        print(f"{c} drawn {area[c]:.0f} um^2; its footprints: devices {fp[c]['devices']:.0f}, capacitors "
              f"{fp[c]['capacitors']:.0f} um^2")
    print(f"overhead on devices (both drawn OTAs) {ratio:.2f}")
    print("| block | devices um^2 | capacitors um^2 | logic cells um^2 | estimate um^2 |")
    print("|---|---|---|---|---|")
    for name, d, c, lg, est, inside in rows:
        note = f" ({', '.join(inside)} drawn inside)" if inside else ""
        print(f"| {name}{note} | {d:.0f} | {c:.0f} | {lg:.0f} | {est:.0f} |")
    print(f"area_um2 = {whole:.0f}")
    for c in DRAWN:
        print(f"{c}_drawn_um2 = {area[c]:.1f}")
    print(f"footprint_ratio = {ratio:.3f}")


if __name__ == "__main__":
    main()
