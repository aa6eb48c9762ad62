"""sndr: SNDR of a reudsm bitstream in its signal band.

Usage: python3 tools/sndr.py FILE BIN N [OSR]
  FILE  bitstream, one 0 or 1 a line (1 = +1, 0 = -1), exactly N lines
  BIN   tone bin k of the N-point FFT (tone frequency k*fs/N; may be fractional)
  OSR   oversampling ratio, default 32: the band is bins 0 to N/(2*OSR) (128 at N = 8192, 390.6 kHz at fs = 25 MHz)
Prints `sndr_db = X`. Exits 1 with a message on a missing, short, long or garbled file, 2 on bad arguments.
"""
import sys

import numpy as np

DC_BINS = 3        # bins 0..2: the window's lobe around DC
HALF_WIDTH = 4     # signal bins: |j - k| <= 4, the Blackman main lobe of a tone up to half a bin off k


def read_bits(path, n):
    """The bitstream in path as an array of +/-1; ValueError unless it is exactly n lines of 0 or 1."""
    with open(path) as f:
        lines = f.read().splitlines()
    if len(lines) != n:
        raise ValueError(f"{path}: {len(lines)} samples, expected {n}")
    bad = [i + 1 for i, s in enumerate(lines) if s.strip() not in ("0", "1")]
    if bad:
        raise ValueError(f"{path}: line {bad[0]} is {lines[bad[0] - 1]!r}, not 0 or 1 ({len(bad)} such lines)")
    return np.array([1.0 if s.strip() == "1" else -1.0 for s in lines])


def sndr_db(x, k, osr=32):
    """SNDR in dB of the tone at bin k in the sequence x, over bins 3..len(x)/(2*osr).

    Harmonics in band count as distortion. A tone half a bin off the grid reads 1 dB low at 50 dB.
    """
    n = len(x)
    edge = n // (2 * osr)
    if not DC_BINS + 2 <= k <= edge - 2:
        raise ValueError(f"tone bin {k} is not inside the band's bins {DC_BINS + 2}..{edge - 2}")
    w = 0.42 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n) + 0.08 * np.cos(4 * np.pi * np.arange(n) / n)
    p = np.abs(np.fft.rfft(np.asarray(x, dtype=float) * w)) ** 2
    j = np.arange(edge + 1)
    sig = (np.abs(j - k) <= HALF_WIDTH) & (j >= DC_BINS)
    noise = (j >= DC_BINS) & ~sig
    return 10 * np.log10(p[:edge + 1][sig].sum() / p[:edge + 1][noise].sum())


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        k, n = float(argv[2]), int(argv[3])
        osr = int(argv[4]) if len(argv) == 5 else 32
    except ValueError:
        print(f"sndr: BIN must be a number and N, OSR integers: {argv[2:]}", file=sys.stderr)
        return 2
    try:
        x = read_bits(argv[1], n)
        s = sndr_db(x, k, osr)
    except (OSError, ValueError) as e:
        print(f"sndr: {e}", file=sys.stderr)
        return 1
    print(f"sndr_db = {s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
