"""ideal_loop: the ideal loop's density, set beside the transistor runs (make levels).

Usage: python3 tools/ideal_loop.py U [UOV NOV]
  prints the density of the 256 decisions counted from release at a DC input U, or, with UOV and NOV, of the 256
  decisions that follow NOV clocks at UOV (the overload), and the largest |x1|, |x2| over the run.
"""
import sys

A1, A2, B2, G = 0.25, 1 / 6, 1 / 12, 0.0192


def run(inputs):
    """Decisions (+1/-1) and the largest state magnitudes for a list of inputs, one a clock, from zero states."""
    x1 = x2 = 0.0
    vs, peak1, peak2 = [], 0.0, 0.0
    for u in inputs:
        v = 1.0 if x2 >= 0 else -1.0
        x1, x2 = x1 + A1 * (u - v) - G * x2, x2 + A2 * x1 - B2 * v
        vs.append(v)
        peak1, peak2 = max(peak1, abs(x1)), max(peak2, abs(x2))
    return vs, peak1, peak2


def main(argv):
    if len(argv) not in (2, 4):
        sys.exit(__doc__)
    u = float(argv[1])
    uov, nov = (float(argv[2]), int(argv[3])) if len(argv) == 4 else (u, 0)
    vs, peak1, peak2 = run([uov] * nov + [u] * 256)
    counted = vs[nov:]
    ones = sum(1 for v in counted if v > 0)
    print(f"u = {u:+.4f}, overload {uov:+.3f} for {nov} clocks: density = {ones / 256:.4f} ({ones}/256), "
          f"ideal 0.5*(1+u) = {0.5 * (1 + u):.4f}, peak |x1| = {peak1:.3f}, |x2| = {peak2:.3f}")


if __name__ == "__main__":
    main(sys.argv)
