"""model_sndr: SNDR of the reudsm model at its four fixed tone bins, beside the ideal loop's.

Usage: python3 tools/model_sndr.py DIR [PARAMS] [name=value ...]
  DIR     working folder (created if missing); the compiled model and the bitstreams go there, nothing in the tree
  PARAMS  file of `name = value` lines ('#' starts a comment) holding model parameters (see model/reudsm_model.sv);
          name=value arguments come after it and override it. A name the model does not read is an error.
Prints sndr_bin<K>_db for each bin K and sndr_db, the worst of the four; ideal_bin<K>_db and ideal_sndr_db beside them.
"""
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True                     # importing sndr must leave no __pycache__ in the tree
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sndr  # noqa: E402

# The ideal loop's worst bin in each quarter of bins 5-125 (datasheet, "The model"); 8192 clocks judge one to +/-1 dB.
BINS = (14, 68, 85, 113)
N, AMP, SEED = 8192, 0.5, 1
NAMES = ("a1 a1d g p1 r1 s1 o1 c1 h2 h3 ktc1 amp1 a2 b2 p2 r2 s2 o2 c2 ktc2 amp2 cmp_off hyst seed").split()
SOURCES = [os.path.join(ROOT, "model", f) for f in ("reudsm_model.sv", "model_tb.sv")]


class Failure(Exception):
    pass


def parse(pairs, where):
    """Checked {name: value text} from (name, value) pairs."""
    params = {}
    for name, value in pairs:
        if name not in NAMES:
            raise Failure(f"{where}: {name} is not a model parameter ({' '.join(NAMES)})")
        try:
            int(value) if name == "seed" else float(value)
        except ValueError:
            raise Failure(f"{where}: {name} = {value!r} is not a number") from None
        params[name] = value
    return params


def read_params(path):
    pairs = []
    with open(path) as f:
        for i, line in enumerate(f, 1):
            line = line.split("#", 1)[0].strip()
            if line:
                m = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
                if not m:
                    raise Failure(f"{path}:{i}: not a `name = value` line: {line!r}")
                pairs.append(m.groups())
    return parse(pairs, path)


def run(cmd, cwd):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if r.returncode != 0:
        raise Failure(f"{' '.join(cmd)}: exit {r.returncode}\n{r.stdout}{r.stderr}")


def figures(workdir, vvp, params, tag):
    """SNDR in dB at each bin for one set of parameters."""
    plus = [f"+{k}={v}" for k, v in {"seed": str(SEED), **params}.items()]
    out = {}
    for k in BINS:
        bits = os.path.join(workdir, f"{tag}_bin{k}.txt")
        if os.path.exists(bits):
            os.remove(bits)
        run(["vvp", "-n", vvp, f"+out={bits}", f"+bin={k}", f"+n={N}", f"+amp={AMP}"] + plus, workdir)
        out[k] = sndr.sndr_db(sndr.read_bits(bits, N), k)
    return out


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    workdir, rest = os.path.abspath(argv[1]), argv[2:]
    try:
        params = {}
        if rest and "=" not in rest[0]:
            params = read_params(rest.pop(0))
        params.update(parse([a.split("=", 1) if "=" in a else (a, "") for a in rest], "arguments"))
        os.makedirs(workdir, exist_ok=True)
        vvp = os.path.join(workdir, "reudsm_model.vvp")
        run(["iverilog", "-g2012", "-o", vvp] + SOURCES, workdir)
        with open(os.path.join(workdir, "params_used.txt"), "w") as f:
            f.write("".join(f"{k} = {v}\n" for k, v in params.items()))
        got = figures(workdir, vvp, params, "model")
        ideal = figures(workdir, vvp, {}, "ideal")
    except (Failure, OSError, ValueError) as e:
        print(f"model_sndr: {e}", file=sys.stderr)
        return 1
    for k in BINS:
        print(f"sndr_bin{k}_db = {got[k]:.2f}")
    print(f"sndr_db = {min(got.values()):.2f}")
    for k in BINS:
        print(f"ideal_bin{k}_db = {ideal[k]:.2f}")
    print(f"ideal_sndr_db = {min(ideal.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
