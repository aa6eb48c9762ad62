* mod_drive: supply, references, bias, clock and reset of the whole modulator
.include ../netlists/modulator.spice

* Supply and references ramped together from 0 (a failed operating point would leave latches metastable);
* reference buffers of 5 ohm with 100 pF
vsup vdd 0 pwl(0 0 100n {vdd})
vrp vrps 0 pwl(0 0 100n 0.9)
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 pwl(0 0 100n 0.3)
rrn vrns vrefn 5
crn vrefn 0 100p
* Bias current: 10 uA into iref, 10 MOhm source
iiref 0 iref dc 10u
riref iref 0 10meg
* Clock: 25 MHz, 100 ps edges, 50 ohm; high (phase 1) from 100 ns + 40k ns
vclk clks 0 pulse(0 {vdd} 100n 100p 100p 19.9n 40n)
rclk clks clk 50
* Reset: high through 4 clocks, released at 290 ns in phase 2; 200 ps edge, 50 ohm
vrst rsts 0 pwl(0 0 100n {vdd} 290n {vdd} 290.2n 0)
rrst rsts rst 50
* Load dout with a decimator input and its wire
cdout dout 0 10f

xmod vdd 0 clk rst vinp vinn vrefp vrefn iref dout modulator

