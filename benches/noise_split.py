"""Split the integrated noise of int1_noise / int2_noise by top-level instance and print the amplifier's own share.

Usage (signoff post script, in the run's folder $SIGNOFF_DIR): python3 benches/noise_split.py int1|int2

Reads the deck's summaries of the held charge's noise, STAGE_held.raw (1 kHz - 10 GHz) and STAGE_lf.raw
(1 kHz - 390.6 kHz), ngspice ASCII raw files of the integrated noise by device, and the deck's gain line in run.log
(a1_gain for int1, a2_gain for int2). The amplifier is the instance xota (the OTA under test with its CMFB, bias branch
and poly resistors); xsc is the integrator's own switched-capacitor network (its switches in phase 2).

Device totals: ngspice 45 stores a wrong device total for OSDI devices (PSP, r3_cmc: the input-referred figure of one of
its generators), so each device's share is summed from its generators (onoise_total_DEVICE_GENERATOR), and the sum over
all generators must equal the run's onoise_total to 0.5 %, or the script exits 1.

Prints, for int1 (noise added to the input u each clock; in band below the -6 dBFS sine's 0.045 V^2):
  amp1_vn_uv, amp1_vn_fs    sampled noise of ota1 referred to u, volts rms differential (uV) and over full scale 0.6 V
  amp1_lf_v2                its density integrated over the band (the unaliased low-frequency part: ota1's flicker)
  amp1_inband_v2, _db       amp1_vn^2 / OSR + amp1_lf_v2 (white sampled noise keeps 1/OSR of itself in band)
  amp1_vn_eq_fs             the white sampled noise that gives the same in-band power: sqrt(OSR amp1_inband_v2) / 0.6
  amp1_share_pct            ota1's share of the held noise's variance; sw1_vn_uv integ1's switches (xsc), referred to u
for int2 (noise added to x1 each clock, in band at u after integ1's first-order shaping):
  amp2_vn_uv, amp2_vn_fs    sampled noise of ota2 referred to x1
  amp2_lf_v2                its low-frequency part in band at u (the deck's lf summary is of the shaped output lfo)
  amp2_inband_v2, _db       amp2_vn^2 pi^2 / (3 OSR^3) / a1^2 + amp2_lf_v2, a1 = 0.25
  amp2_share_pct            ota2's share of the held noise's variance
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
