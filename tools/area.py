#!/usr/bin/env python3
"""Area of the whole modulator (make area): ota1 as drawn, every other block estimated from its devices.

ota1's area is its drawn layout's bounding box (build/layout/ota1.gds). Every other block is an ESTIMATE, walked
through the netlist hierarchy from `modulator` (netlists/*.spice over the leaf cells' build/cells/*.spice): its
transistors', resistors' and logic cells' footprints times the overhead that ota1's layout needed for its own
(ota1's drawn area less its capacitors' footprints, over its other devices' footprints: wiring, wells, ties and
spacing), plus its capacitors' footprints as they are (a MIM capacitor is its own block) and its logic cells at a
row's utilisation. Footprints, from the kit's
rules in round numbers:
  MOS         m (w/ng + 0.6) (ng (l + 0.48) + 0.48) um^2: contacted source/drain 0.48 um beside each finger,
              0.3 um of poly end cap on each side
  cap_cmim    m (w + 1.2) (l + 1.2) um^2: 0.6 um of bottom plate around the top plate
  rppd, rhigh m (w + 1.0) (l + 1.5) um^2: contact heads and the marker's margin
  kit cells   their LEF size (sg13g2_stdcell) over a 70 % row utilisation
Prints a table by block and `area_um2` for the whole.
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


def footprint(model, p, lef):
    m = float(p.get("m", "1"))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        w, l, ng = num(p["w"]) * 1e6, num(p["l"]) * 1e6, float(p.get("ng", "1"))
        return m * (w / ng + 0.6) * (ng * (l + 0.48) + 0.48), "devices"
    if model == "cap_cmim":
        return m * (num(p["w"]) * 1e6 + 1.2) * (num(p["l"]) * 1e6 + 1.2), "capacitors"
    if model in ("rppd", "rhigh"):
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


def drawn_ota1():
    import klayout.db as db
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "layout", "ota1.gds"))
    top = layout.top_cell()
    return top.dbbox().width() * top.dbbox().height()


def main():
    subs, lef = netlists(), lef_sizes()
    memo = {}
    ota1_drawn = drawn_ota1()
    o = total("ota1", subs, lef, memo)
    ota1_fp = sum(o.values())
    ratio = (ota1_drawn - o["capacitors"]) / o["devices"]
    top = [(model, p) for model, p in subs["modulator"] if model in subs]
    rows, whole = [], 0.0
    for model, p in top:
        fp = total(model, subs, lef, memo)
        n_ota1 = sum(1 for m, q in subs.get(model, []) if m == "ota1") if model != "ota1" else 1
        est = ((fp["devices"] - n_ota1 * o["devices"]) * ratio + fp["logic cells"] / 0.7
               + fp["capacitors"] - n_ota1 * o["capacitors"] + n_ota1 * ota1_drawn)
        rows.append((model, fp["devices"], fp["capacitors"], fp["logic cells"], est, n_ota1))
        whole += est
    print(f"ota1 drawn {ota1_drawn:.0f} um^2; its footprints: devices {o['devices']:.0f}, capacitors "
          f"{o['capacitors']:.0f} um^2; overhead on devices {ratio:.2f}")
    print("| block | devices um^2 | capacitors um^2 | logic cells um^2 | estimate um^2 |")
    print("|---|---|---|---|---|")
    for name, d, c, lg, est, n in rows:
        note = " (ota1 drawn inside)" if n else ""
        print(f"| {name}{note} | {d:.0f} | {c:.0f} | {lg:.0f} | {est:.0f} |")
    print(f"area_um2 = {whole:.0f}")
    print(f"ota1_drawn_um2 = {ota1_drawn:.1f}")
    print(f"footprint_ratio = {ratio:.3f}")


if __name__ == "__main__":
    main()
