# reudsm real-number model

`reudsm_model.sv` is the loop of reudsm in SystemVerilog reals, one update a clock, with every non-ideal term a plusarg
whose default is its ideal value; `model_tb.sv` drives it with a tone or a DC and writes the bitstream. `tools/sndr.py`
reads SNDR from a bitstream, and `tools/model_sndr.py` runs the model at the four fixed tone bins beside the ideal loop.
Figures here are from the model (Icarus Verilog 13, 8192 clocks, -6 dBFS unless said, seed 1).

    iverilog -g2012 -o build/model.vvp model/reudsm_model.sv model/model_tb.sv
    vvp -n build/model.vvp +out=build/bits.txt +bin=85 +amp=0.5 [+states=build/states.txt] [+p1=0.999 ...]
    vvp -n build/model.vvp +out=build/bits.txt +n=256 +inputs=u.txt +decisions=v.txt +states=build/states.txt
    python3 tools/sndr.py build/bits.txt 85 8192
    python3 tools/model_sndr.py DIR [PARAMS] [name=value ...]      # sndr_bin<K>_db, sndr_db, ideal_*
    python3 -m unittest tests/test_sndr.py

The third line is the driven mode: the input u[n] and the decisions v[n] (+1/-1) come from files, one line a clock
after reset, in place of the tone and of the model's own comparator, so the model's states follow another run's
decisions and can be set beside that run's states clock by clock (the `mod` bench does this with the transistor
modulator's input and decisions; a decision that differs would otherwise throw the two runs apart). Driven by its own
decisions, the model gives its own states again, bit for bit.

With default parameters the model's bitstream equals, bit for bit, the loop equations of the architecture run in NumPy
(8192 clocks at bin 37; over the 121-bin sweep below the two agree within the 0.01 dB rounding). Peak states at the four bins:
|x1| <= 0.68, |x2| <= 0.17 (x2 is scaled by 1/3: a2 = 1/6, b2 = 1/12, g = 0.0192; the plan's a2 = 1/2, b2 = 1/4,
g = 0.0064 give the same decisions with x2 three times as large).

## The ideal loop at -6 dBFS

Sweep over tone bins 5..125 (121 bins; bin K is K*3.05 kHz, the band edge 390.6 kHz is bin 128):

| loop | median | mean | worst |
|---|---|---|---|
| ideal (g = 0.0192) | 59.01 dB | 58.95 dB | 56.52 dB at bin 85 |
| g = 0 (plain MOD2) | 55.49 dB | 55.42 dB | 52.38 dB at bin 18 |
| g = -0.0192 (Cg's cross-coupling reversed) | 51.32 dB | 51.27 dB | 47.83 dB at bin 30 |
| p1 = 0.999 | 59.12 dB | 59.01 dB | 56.55 dB at bin 82 |
| p1 = 0.999, ktc1 = 3.4e-4 | 58.95 dB | 58.93 dB | 56.15 dB at bin 98 |

The ideal figures spread 0.96 dB rms over the bins with no trend across the band (medians of ten-bin groups 58.4-60.0 dB);
on white noise an 8192-point record alone spreads 0.62 dB rms. The architecture's 57.3-57.7 dB worst came from 8 and
21 bins; over 121 bins one bin reads 56.52 dB, 0.52 dB above the 56 dB row.

The four fixed bins, the worst of each quarter of the sweep: 14, 68, 85, 113, with ideal figures 56.93, 57.09, 56.52,
57.38 dB (ideal_sndr_db = 56.52). Since each bin's figure is one draw of about +/-1 dB, the non-ideal model reads these
bins afresh: with p1 = 0.999 and ktc1 = 3.4e-4 they read 60.15, 58.07, 57.56, 60.39 dB (57.86 worst with seed 2), while
the sweep's median moves by -0.06 dB. With g = -0.0192 they read 51.84, 51.13, 50.83, 49.56 dB: sndr_db = 49.56,
7 dB below the ideal and 6.4 dB below the row.

## Why 62 dB (the stretch row) is out of reach

Scaling x1 by 1/a1 and x2 by 1/(a1*a2) turns the loop into the unit-coefficient MOD2 (b2 = 2*a1*a2) with a resonator
g*a2 = 0.0032 = (2*pi*225 kHz/fs)^2, and a sign quantizer does not see the scale: the ideal loop is MOD2 with its zero
pair at the in-band optimum fB/sqrt(3).

- Linear estimate (white quantization error of variance 1/3 for levels +/-1, quantizer gain 1): in-band noise
  (1/3)*pi^4/(5*OSR^5) = 1.93e-7 at OSR 32, SQNR 58.1 dB at -6 dBFS (signal 0.125) with the zeros at DC; the optimal
  zeros take 3.5 dB off the noise, 61.6 dB. The textbook estimate of this loop is already below 62 dB.
- The 1-bit quantizer's effective gain, measured on the model's states at the four bins, is 0.62-0.64 (least squares of
  v on x2/(a1*a2)) with an error variance of 0.30: in band the noise transfer is (1 - 2cos(w0) z^-1 + z^-2)/k, 3.8-4.1 dB
  more noise, less 0.4 dB for the smaller error variance, so the linear estimate with this gain is 58.0 dB. The simulated loop sits between: 59.0 dB median.
- A larger input does not help: over 15 bins (7..119, step 8) the median is 54.7, 57.2, 58.7, 60.2, 59.0, 59.8, 54.9 dB
  at -12, -9, -6, -4, -3, -2, -1 dBFS (worst 52.2, 55.2, 57.6, 58.9, 56.2, 55.0, 49.0 dB); the peak, 60.2 dB at -4 dBFS,
  is below 62 dB too, and the row is judged at -6 dBFS.
- The non-ideal terms add in-band error (noise, shifted zeros, distortion); of the sets run here, none raised the sweep's
  median by more than 0.11 dB (p1 = 0.999 alone: 59.12 dB). 62 dB is 3 dB above the ideal median and 5.5 dB above its
  worst bin. A second-order loop gains 15 dB per doubling of OSR, so 62 dB
  would ask for an OSR near 37 (median) to 41 (worst bin) at this band, or a multi-bit quantizer, or a third-order loop.
