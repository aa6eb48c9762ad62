// reudsm_model: real-number model of the reudsm loop
// Signals in units of full scale (0.6 V differential); one update a rising clk; ideal with no plusargs:
//     v[n] = sign(x2[n]),  x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n],  x2[n+1] = x2[n] + a2 x1[n] - b2 v[n]
// Each parameter below is read from a plusarg (+name=value); +decisions=FILE imposes v[n] (the driven mode).

`timescale 1ns / 1ps

module reudsm_model (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic dout
);
    // parameters, ideal by default
    real a1 = 0.25, a1d = 0.25;                 // input and DAC gain of integrator 1 (Cs1/Ci1, DAC charge)
    real g = 0.0192;                            // resonator branch Cg/Ci1, with its sign
    real a2 = 1.0 / 6.0, b2 = 1.0 / 12.0;       // integrator 2's gains from x1 and from the DAC (Cs2/Ci2, Cd2/Ci2)
    real p1 = 1.0, p2 = 1.0;                    // leak per clock (finite OTA gain)
    real r1 = 0.0, r2 = 0.0;                    // gain drop over the swing (cubic in the state)
    real s1 = 0.0, s2 = 0.0;                    // settling and slew compression (cubic in the step)
    real o1 = 0.0, o2 = 0.0;                    // offset per clock, referred to the state
    real c1 = 1e9, c2 = 1e9;                    // output swing (clip of the state)
    real h2 = 0.0, h3 = 0.0;                    // 2nd and 3rd-order terms of the input sampling switch
    real ktc1 = 0.0, amp1 = 0.0;                // rms noise of the sampled input: kT/C, amplifier
    real ktc2 = 0.0, amp2 = 0.0;                // rms noise of the sampled x1: kT/C, amplifier
    real cmp_off = 0.0, hyst = 0.0;             // comparator offset and hysteresis, referred to x2
    real x1_0 = 0.0, x2_0 = 0.0;                // states at the release of reset
    integer seed = 1;                           // seed of the noise draws

    // loop state
    real x1 = 0.0, x2 = 0.0;        // integrator outputs
    real vprev = 1.0;               // previous decision (latch preset to +1)
    real us, v, d1, d2, n1, n2, sig1, sig2;
    real vdrive[$];                 // decisions of the driven mode, empty otherwise
    integer nclk = 0;               // clocks since reset
    string  dfile;
    integer fd;
    real    val;

    initial begin
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("a1d=%f", a1d));
        void'($value$plusargs("g=%f", g));
        void'($value$plusargs("p1=%f", p1));
        void'($value$plusargs("r1=%f", r1));
        void'($value$plusargs("s1=%f", s1));
        void'($value$plusargs("o1=%f", o1));
        void'($value$plusargs("c1=%f", c1));
        void'($value$plusargs("h2=%f", h2));
        void'($value$plusargs("h3=%f", h3));
        void'($value$plusargs("ktc1=%f", ktc1));
        void'($value$plusargs("amp1=%f", amp1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("p2=%f", p2));
        void'($value$plusargs("r2=%f", r2));
        void'($value$plusargs("s2=%f", s2));
        void'($value$plusargs("o2=%f", o2));
        void'($value$plusargs("c2=%f", c2));
        void'($value$plusargs("ktc2=%f", ktc2));
        void'($value$plusargs("amp2=%f", amp2));
        void'($value$plusargs("cmp_off=%f", cmp_off));
        void'($value$plusargs("hyst=%f", hyst));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("x1_0=%f", x1_0));
        void'($value$plusargs("x2_0=%f", x2_0));
        if ($value$plusargs("decisions=%s", dfile)) begin
            fd = $fopen(dfile, "r");
            if (fd == 0) $fatal(1, "reudsm_model: cannot read %s", dfile);
            while ($fscanf(fd, "%f", val) == 1) begin
                if (val != 1.0 && val != -1.0) $fatal(1, "reudsm_model: %s holds %f, not +1 or -1", dfile, val);
                vdrive.push_back(val);
            end
            $fclose(fd);
            if (vdrive.size() == 0) $fatal(1, "reudsm_model: no decision in %s", dfile);
        end
        sig1 = $sqrt(ktc1 * ktc1 + amp1 * amp1);
        sig2 = $sqrt(ktc2 * ktc2 + amp2 * amp2);
        seed = seed * 7919 + 104729;                          // spread small seeds apart
        repeat (4) void'($random(seed));                      // and drop the generator's first draws
    end

    // v[n]: the comparator, or in the driven mode the file's decision for this clock
    function automatic real decide();
        if (vdrive.size() == 0) return (x2 + cmp_off + 0.5 * hyst * vprev >= 0.0) ? 1.0 : -1.0;
        if (nclk >= vdrive.size())
            $fatal(1, "reudsm_model: clock %0d after reset, %0d decisions given", nclk, vdrive.size());
        return vdrive[nclk];
    endfunction

    function automatic real clip(input real x, input real c);
        return (x > c) ? c : ((x < -c) ? -c : x);
    endfunction

    // standard normal draw: Box-Muller on two uniforms in (0,1) from the seeded 32-bit generator $random
    function automatic real gauss();
        real ua, ub;
        ua = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        ub = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(ua)) * $cos(6.283185307179586 * ub);
    endfunction

    // rst is synchronous, active high: states to x1_0, x2_0, the latch preset to +1 (dout = 1)
    always @(posedge clk) begin
        if (rst) begin
            x1 = x1_0;
            x2 = x2_0;
            vprev = 1.0;
            nclk = 0;
            dout <= 1'b1;
        end else begin
            n1 = sig1 * gauss();                                             // both draws every clock: repeatable streams
            n2 = sig2 * gauss();
            us = u + h2 * u * u + h3 * u * u * u + n1;                        // sampled input through the bootstrapped switch
            v  = decide();                                                   // comparator (offset, hysteresis) or driven
            d1 = a1 * us - a1d * v - g * x2;                                 // phase-2 charge into integrator 1
            d2 = a2 * (x1 + n2) - b2 * v;                                    // phase-2 charge into integrator 2 (old x1)
            x1 = clip(p1 * x1 - r1 * x1 * x1 * x1 + d1 - s1 * d1 * d1 * d1 + o1, c1);   // leak, gain drop, settling, offset, swing
            x2 = clip(p2 * x2 - r2 * x2 * x2 * x2 + d2 - s2 * d2 * d2 * d2 + o2, c2);   // the same for integrator 2
            vprev = v;
            nclk = nclk + 1;
            dout <= (v > 0.0);
        end
    end
endmodule
