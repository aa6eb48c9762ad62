* mod_drive: the whole modulator as every whole-modulator bench drives it (mod, mod_over): supply and references
* ramped from 0, the bias current, the clock, reset for 4 clocks and the dout load. The bench adds the input.
.include ../netlists/modulator.spice

* Supply and references, ramped together from 0 (a failed operating point would leave latches metastable).
* The supply is a regulator at the pin; each reference buffer has 5 ohm of source impedance and 100 pF of decoupling.
vsup vdd 0 pwl(0 0 100n {vdd})
vrp vrps 0 pwl(0 0 100n 0.9)
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 pwl(0 0 100n 0.3)
rrn vrns vrefn 5
crn vrefn 0 100p
* Bias current: 10 uA pushed into iref from a source with 10 MOhm output resistance.
iiref 0 iref dc 10u
riref iref 0 10meg
* Clock: 25 MHz, 100 ps edges, 50 ohm source; high (phase 1) from 100 ns + k*40 ns.
vclk clks 0 pulse(0 {vdd} 100n 100p 100p 19.9n 40n)
rclk clks clk 50
* Reset: high through 4 clocks, released at 290 ns, in the middle of phase 2; 200 ps edge, 50 ohm.
vrst rsts 0 pwl(0 0 100n {vdd} 290n {vdd} 290.2n 0)
rrst rsts rst 50
* dout loaded by a decimator input and its wire
cdout dout 0 10f

xmod vdd 0 clk rst vinp vinn vrefp vrefn iref dout modulator

