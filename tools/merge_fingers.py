#!/usr/bin/env python3
"""merge_fingers: parallel MOS fingers of an extracted netlist merged into one instance with m = N.

Usage: merge_fingers.py IN.spice OUT.spice
Fingers with the same model, gate, bulk, drain/source pair (either way round), w, l and junction geometry are merged;
the kit's model scales mismatch by 1/sqrt(m w l), so a sample keeps the spread of N fingers. Other lines are copied.
"""
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def main(src, dst):
    lines = open(src).read().splitlines()
    out, groups, first = [], OrderedDict(), None
    for line in lines:
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and tok[5] in MOS:
            name, d, g, s, b, model = tok[:6]
            par = OrderedDict(t.split("=", 1) for t in tok[6:])
            if par.get("m", "1") not in ("1", "1.0"):
                raise SystemExit(f"merge_fingers: {name} already has m={par['m']}")
            if (s, par.get("as"), par.get("ps")) < (d, par.get("ad"), par.get("pd")):
                d, s = s, d
                par["ad"], par["as"] = par.get("as"), par.get("ad")
                par["pd"], par["ps"] = par.get("ps"), par.get("pd")
            key = (model, d, g, s, b) + tuple(sorted(par.items()))
            if key not in groups:
                groups[key] = [name, d, g, s, b, model, par, 0]
                out.append(key)
            groups[key][7] += 1
            if first is None:
                first = len(out) - 1
        else:
            out.append(line)
    n_in = sum(g[7] for g in groups.values())
    with open(dst, "w") as f:
        for item in out:
            if isinstance(item, tuple):
                name, d, g, s, b, model, par, n = groups[item]
                pars = " ".join(f"{k}={v}" for k, v in par.items())
                f.write(f"{name} {d} {g} {s} {b} {model} {pars} m={n}\n")
            else:
                f.write(item + "\n")
                if item.startswith("*") and item is out[0]:
                    f.write(f"* parallel fingers merged by tools/merge_fingers.py: {n_in} MOS instances -> "
                            f"{len(groups)} with m\n")
    print(f"merge_fingers: {n_in} MOS instances -> {len(groups)}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
