// reudsm_model: real-number model of the reudsm loop, one update per rising clk.
//
// Second-order 1-bit Boser-Wooley loop with delaying integrators and one resonator branch (-g x2 into integrator 1).
// Signals are in units of full scale (0.6 V differential). With no plusargs every parameter is its ideal value:
//     v[n]    = +1 if x2[n] >= 0 else -1
//     x1[n+1] = x1[n] + a1*(u[n] - v[n]) - g*x2[n]
//     x2[n+1] = x2[n] + a2*x1[n] - b2*v[n]
// Non-ideal terms, each read from a plusarg at time 0 (+name=value):
//     a1, a1d  input and DAC gain of integrator 1 (Cs1/Ci1 and the DAC charge; they may differ)
//     g        resonator branch (Cg/Ci1), with its sign
//     p1, p2   leak per clock from the OTA's finite gain (1 = no leak)
//     r1, r2   gain drop over the swing (cubic term of the state)
//     s1, s2   settling and slew compression of the clock's step (cubic term of the step)
//     o1, o2   offset added per clock (OTA offset referred to the state)
//     c1, c2   output swing of the OTA (clip of the state)
//     h2, h3   2nd and 3rd-order terms of the input sampling switch
//     ktc1, amp1, ktc2, amp2   rms noise of the sampled input and of the sampled x1 (kT/C and amplifier)
//     cmp_off, hyst            comparator offset and hysteresis (referred to x2)
//     seed     seed of the noise generator (the same seed gives the same stream)
// Driven mode, +decisions=FILE (one +1 or -1 a line, line n for the n-th clock after reset): v[n] is read from the
// file in place of the comparator, so the loop follows another run's decisions (a transistor run's) and its states
// can be set beside that run's clock by clock; a decision that differs cannot throw the two runs apart.
// rst is synchronous and active high: x1 = x2 = 0 and the latch preset to +1 (dout = 1).
// dout is the decision of the clock: 1 = +1, 0 = -1.

`timescale 1ns / 1ps

module reudsm_model (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic dout
);
    // parameters, ideal by default
    real a1 = 0.25, a1d = 0.25, g = 0.0064, a2 = 0.5, b2 = 0.25;
    real p1 = 1.0, r1 = 0.0, s1 = 0.0, o1 = 0.0, c1 = 1e9;
    real p2 = 1.0, r2 = 0.0, s2 = 0.0, o2 = 0.0, c2 = 1e9;
    real h2 = 0.0, h3 = 0.0, ktc1 = 0.0, amp1 = 0.0, ktc2 = 0.0, amp2 = 0.0;
    real cmp_off = 0.0, hyst = 0.0;
    integer seed = 1;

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

    always @(posedge clk) begin
        if (rst) begin
            x1 = 0.0;
            x2 = 0.0;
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
