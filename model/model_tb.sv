// model_tb: drives reudsm_model at 25 MHz and writes its bitstream.
//
//   +out=FILE      bitstream, one 0/1 a line, one line a counted clock (required)
//   +n=N           counted clocks (default 8192)
//   +amp=A +bin=K  tone u[n] = A*sin(2*pi*K*n/N) in units of full scale (default A = 0.5, -6 dBFS; K = 0: no tone)
//   +dc=D          DC input D added to the tone (default 0)
//   +inputs=FILE   u[n] read from FILE, one value a line for each counted clock, in place of the tone and DC
//   +states=FILE   per counted clock: n, u, x1, x2 (before the clock's update) and v
// The model's own parameters are plusargs too (see reudsm_model). Four reset clocks at u = 0 precede the count.
`timescale 1ns / 1ps

module model_tb;
    logic clk = 1'b0, rst = 1'b1, dout;
    real  u = 0.0;
    real  amp = 0.5, bin = 0.0, dc = 0.0, x1n, x2n;
    integer n = 8192, k, fo, fs, fi;
    real    uin[$], val;
    string  out, states, inputs;

    reudsm_model dut (.clk(clk), .rst(rst), .u(u), .dout(dout));

    always #20 clk = ~clk;                                       // 40 ns: fs = 25 MHz

    initial begin
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: +out=FILE is required");
        void'($value$plusargs("n=%d", n));
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("bin=%f", bin));
        void'($value$plusargs("dc=%f", dc));
        if (n < 1) $fatal(1, "model_tb: +n=%0d is not a clock count", n);
        if ($value$plusargs("inputs=%s", inputs)) begin
            fi = $fopen(inputs, "r");
            if (fi == 0) $fatal(1, "model_tb: cannot read %s", inputs);
            while ($fscanf(fi, "%f", val) == 1) uin.push_back(val);
            $fclose(fi);
            if (uin.size() < n) $fatal(1, "model_tb: %s holds %0d inputs, %0d clocks asked", inputs, uin.size(), n);
        end
        fo = $fopen(out, "w");
        if (fo == 0) $fatal(1, "model_tb: cannot write %s", out);
        fs = 0;
        if ($value$plusargs("states=%s", states)) begin
            fs = $fopen(states, "w");
            if (fs == 0) $fatal(1, "model_tb: cannot write %s", states);
            $fdisplay(fs, "# n u x1 x2 v");
        end
        repeat (4) @(posedge clk);                               // reset clocks
        @(negedge clk) rst = 1'b0;
        for (k = 0; k < n; k = k + 1) begin
            u = (uin.size() > 0) ? uin[k]                            // u[k], held over the rising edge
                                 : dc + amp * $sin(6.283185307179586 * bin * k / n);
            x1n = dut.x1;
            x2n = dut.x2;
            @(posedge clk);
            @(negedge clk);
            $fdisplay(fo, "%0d", dout);
            if (fs != 0) $fdisplay(fs, "%0d %.9e %.9e %.9e %0d", k, u, x1n, x2n, dout ? 1 : -1);
        end
        $fclose(fo);
        if (fs != 0) $fclose(fs);
        $finish;
    end
endmodule
