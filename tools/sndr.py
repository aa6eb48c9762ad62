"""SNDR of a reudsm bitstream in its signal band.

Usage: python3 tools/sndr.py FILE BIN N [OSR]
  FILE  bitstream, one 0 or 1 a line (1 = +1, 0 = -1), exactly N lines
  BIN   tone bin k of the N-point FFT (tone frequency k*fs/N; may be fractional)
  OSR   oversampling ratio, default 32: the band is bins 0 to N/(2*OSR) (128 at N = 8192, 390.6 kHz at fs = 25 MHz)
Prints `sndr_db = X`. Exits 1 with a message on a missing, short, long or garbled file, 2 on bad arguments.

Bins, with the periodic Blackman window w[n] = 0.42 - 0.5 cos(2 pi n/N) + 0.08 cos(4 pi n/N):
  - The window's transform has three terms each side, so a tone on bin k lands in bins k-2..k+2 only, and its main lobe
    is 3 bins wide each side for a tone off the grid. DC (the bitstream's mean) lands in bins 0..2.
  - Signal: the bins within 4 of k (the main lobe of a tone up to half a bin from k). Outside them a tone on the grid
    leaves nothing (below -150 dBc); a tone half a bin off leaves -56 dBc in band, so off the grid the figure reads
    0.1 dB low at 40 dB SNDR and 1 dB low at 50 dB. The model's tones are on the grid.
  - DC: bins 0..2 are excluded from signal and noise.
  - Noise and distortion: every other bin from 3 to N/(2*OSR), both included. Harmonics in band count as distortion.
    The noise under the signal bins is not filled in: for a white floor that misses 9 of 126 bins (0.3 dB).
As a module: sndr_db(x, k, osr) on a real sequence, read_bits(path, n) for a checked bitstream as +/-1.
"""
import sys

import numpy as np

DC_BINS = 3        # bins 0..2: the window's lobe around DC
HALF_WIDTH = 4     # signal bins: |j - k| <= 4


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
    """SNDR in dB of the tone at bin k in the sequence x, over bins 0..len(x)/(2*osr) (see the module's text)."""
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
