"""noise_split: the amplifier's share of int1_noise and int2_noise.

Usage (signoff post script, in the run's folder $SIGNOFF_DIR): python3 benches/noise_split.py int1|int2
"""
import math
import os
import re
import sys

OSR = 32
VFS = 0.6
PSIG = 0.045
A1 = 0.25


def read_raw(path):
    """Names and values of a one-point ngspice ASCII raw file (the noise analysis's integrated plot)."""
    with open(path) as f:
        lines = f.read().split("\n")
    i, j = lines.index("Variables:"), lines.index("Values:")
    names = [ln.split("\t")[2] for ln in lines[i + 1:j]]
    vals = [float(ln.split()[-1]) for ln in lines[j + 1:] if ln.strip()]
    if len(vals) != len(names):
        raise ValueError(f"{path}: {len(names)} names, {len(vals)} values")
    return dict(zip(names, vals))


def split(path):
    """Integrated output noise power (V^2) by top-level instance, and the run's total, from a raw summary."""
    raw = read_raw(path)
    total = raw["v(onoise_total)"] ** 2
    tot = {}
    for name, val in raw.items():
        m = re.fullmatch(r"v\(onoise_total_(.+)\)", name)
        if m:
            tot[m.group(1)] = val
    # ngspice 45 stores a wrong device total for OSDI devices (PSP, r3_cmc): sum each device from its generators
    groups = {}
    for key, val in tot.items():
        # a generator is DEVICE_GENERATOR where DEVICE is itself a key; devices may have '_' in their names
        cuts = [i for i, c in enumerate(key) if c == "_" and key[:i] in tot]
        if not cuts:
            continue
        device = key[:max(cuts)]
        parts = device.split(".")
        top = parts[1] if len(parts) > 2 else device
        groups[top] = groups.get(top, 0.0) + val ** 2
    # a device named like another device's generator would be counted twice: the check against the total catches it
    s = sum(groups.values())
    if total <= 0 or abs(s / total - 1) > 0.005:
        raise ValueError(f"{path}: generators sum to {s:.4e} V^2, the run's total is {total:.4e} V^2")
    return groups, total


def gain(log, name):
    with open(log) as f:
        for ln in f:
            m = re.match(rf"\s*{name}\s*=\s*(\S+)", ln)
            if m:
                return float(m.group(1))
    raise ValueError(f"{log}: no {name} line")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("int1", "int2"):
        print(__doc__, file=sys.stderr)
        return 2
    stage = argv[1]
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        held, held_tot = split(os.path.join(d, f"{stage}_held.raw"))
        lf, _ = split(os.path.join(d, f"{stage}_lf.raw"))
        g = gain(os.path.join(d, "run.log"), "a1_gain" if stage == "int1" else "a2_gain")
    except (OSError, ValueError, KeyError) as e:
        print(f"noise_split: {e}", file=sys.stderr)
        return 1
    if "xota" not in held or "xota" not in lf or not 0 < g < 1:
        print(f"noise_split: no amplifier share (instance xota) or a gain {g} outside (0, 1)", file=sys.stderr)
        return 1
    vn = math.sqrt(held["xota"]) / g
    share = 100 * held["xota"] / held_tot
    if stage == "int1":
        lf_v2 = lf["xota"] / g ** 2
        inband = vn ** 2 / OSR + lf_v2
        out = [("amp1_vn_uv", vn * 1e6), ("amp1_vn_fs", vn / VFS), ("amp1_lf_v2", lf_v2),
               ("amp1_inband_v2", inband), ("amp1_inband_db", 10 * math.log10(PSIG / inband)),
               ("amp1_vn_eq_fs", math.sqrt(OSR * inband) / VFS), ("amp1_share_pct", share),
               ("sw1_vn_uv", math.sqrt(held.get("xsc", 0.0)) / g * 1e6)]
    else:
        lf_v2 = lf["xota"] / g ** 2 / A1 ** 2
        inband = vn ** 2 * math.pi ** 2 / (3 * OSR ** 3) / A1 ** 2 + lf_v2
        out = [("amp2_vn_uv", vn * 1e6), ("amp2_vn_fs", vn / VFS), ("amp2_lf_v2", lf_v2),
               ("amp2_inband_v2", inband), ("amp2_inband_db", 10 * math.log10(PSIG / inband)),
               ("amp2_share_pct", share)]
    for name, val in out:
        print(f"{name} = {val:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
