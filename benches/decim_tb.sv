// decim_tb: self-checking bench of reudsm_decim
// Usage: iverilog -g2012 -s decim_tb; vvp ... +cases=DIR (the streams' folder, default tests/cases). Prints failures = N.

`timescale 1ns / 1ps

module decim_tb;
    localparam int NMAX = 8192;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        din = 1'b1;
    real         u = 0.0;
    logic        mdl_dout;
    logic signed [15:0] dout_word;
    logic        valid;

    always #20 clk = ~clk;          // 25 MHz

    reudsm_decim dut (.clk(clk), .rst(rst), .din(din), .dout_word(dout_word), .valid(valid));
    reudsm_model mdl (.clk(clk), .rst(rst), .u(u), .dout(mdl_dout));

    // Build the reference: h = box32 * box32 * box32, 94 taps
    integer h [0:93];
    integer h2 [0:62];

    initial begin : build_h
        integer m, a, s;
        for (m = 0; m <= 62; m++) begin            // box * box: triangle
            h2[m] = 0;
            for (a = 0; a <= 31; a++) if (m - a >= 0 && m - a <= 31) h2[m] += 1;
        end
        s = 0;
        for (m = 0; m <= 93; m++) begin            // (box * box) * box
            h[m] = 0;
            for (a = 0; a <= 62; a++) if (m - a >= 0 && m - a <= 31) h[m] += h2[a];
            s += h[m];
        end
        if (s != 32768 || h[0] != 1 || h[93] != 1 || h[46] != h[47])
            $fatal(1, "decim_tb: the sinc3 weights are wrong (sum %0d)", s);
    end

    // Record what the decimator saw, and its words
    logic   xs [0:NMAX-1];          // x[n], n = 0 at the first edge with rst low
    integer n = 0;                  // edges since the reset was released
    integer nw = 0;                 // words out since then
    integer failures = 0;
    integer steady_expect = 0;      // hand-derived code of whole-window words
    logic   has_expect = 1'b0;
    string  case_name = "";
    logic   su_case = 1'b0;         // the start-up case runs: its words are held to su_expect
    integer su_first = -1;          // clock of its first valid word
    // start-up case, 1101 after reset: words 2..11 (words 0 and 1 not valid); 8 * (1 + 1 - 1 + 1) * 32 * 32 each
    integer su_expect [2:11] = '{16384, 16384, 16384, 16384, 16384, 16384, 16384, 16384, 16384, 16384};
    real    word_sum = 0.0;         // whole-window words of the case, for the printed mean
    integer word_cnt = 0;

    function automatic integer ref_word(input integer k);
        integer j, e, acc;
        acc = 0;
        e = 32 * k + 31;
        for (j = 0; j <= 93; j++)
            if (e - j >= 0) acc += xs[e - j] ? h[j] : -h[j];
        if (acc > 32767) acc = 32767;
        if (acc < -32768) acc = -32768;
        return acc;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 10) $display("mismatch %0d: %s: %s", failures, case_name, what);
    endtask

    // Inputs change at falling edges only, so the bench reads at the rising edge exactly what the decimator reads.
    // A rising edge under reset sets the count back: edge 0 is the first with rst low.
    always @(posedge clk) begin
        if (rst) begin
            n = 0;
        end else begin
            if (n >= NMAX) $fatal(1, "decim_tb: stream longer than %0d samples", NMAX);
            xs[n] = din;
            n = n + 1;
        end
    end

    // After edge e = n - 1 (e = -1 in reset): valid expected exactly when e = 32k + 32 with k >= 2.
    always @(negedge clk) begin : check
        integer r, k, e;
        logic   want;
        e = n - 1;
        want = (e >= 96) && (e % 32 == 0);
        k = (e - 32) / 32;
        if (su_case && valid === 1'b1 && su_first < 0) su_first = e;
        if (valid !== 1'b0 && valid !== 1'b1)
            fail($sformatf("valid unknown after clock %0d", e));
        else if (valid !== want)
            fail($sformatf("valid %0b after clock %0d (word %0d), expected %0b", valid, e, dout_word, want));
        else if (valid) begin
            nw = nw + 1;
            r = ref_word(k);
            if (dout_word !== 16'(r))
                fail($sformatf("word %0d: got %0d, reference %0d", k, dout_word, r));
            if (has_expect && dout_word !== 16'(steady_expect))
                fail($sformatf("word %0d: got %0d, expected %0d", k, dout_word, steady_expect));
            if (su_case) begin
                if (k > 11 || dout_word !== 16'(su_expect[k]))
                    fail($sformatf("start-up word %0d: got %0d, expected %0d", k, dout_word,
                                   k > 11 ? 0 : su_expect[k]));
            end
            word_sum += $itor(dout_word);
            word_cnt++;
        end
    end

    // Stimulus
    logic   fbits [0:NMAX-1];

    // A stream file: '1' = +1, '0' = -1, blanks skipped, '#' to the end of the line; anything else stops the bench.
    task automatic read_stream(input string path, output integer count);
        integer fd, c;
        count = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "decim_tb: stream %s is missing", path);
        c = $fgetc(fd);
        while (c != -1) begin
            if (c == "#") begin
                while (c != -1 && c != "\n") c = $fgetc(fd);
            end else if (c == "0" || c == "1") begin
                if (count >= NMAX) $fatal(1, "decim_tb: %s is longer than %0d samples", path, NMAX);
                fbits[count] = (c == "1");
                count++;
            end else if (c != " " && c != "\t" && c != "\r" && c != "\n") begin
                $fatal(1, "decim_tb: %s holds a character that is not 0 or 1 (code %0d)", path, c);
            end
            if (c != -1) c = $fgetc(fd);
        end
        $fclose(fd);
        if (count == 0) $fatal(1, "decim_tb: stream %s is empty", path);
    endtask

    // Reset for 3 clocks, then `count` samples and one clock more (the edge that strobes the last word).
    task automatic start_case(input string name);
        case_name = name;
        rst = 1'b1;
        repeat (3) @(negedge clk);
        nw = 0;
        word_sum = 0.0;
        word_cnt = 0;
    endtask

    task automatic end_case(input integer count);
        @(negedge clk);                         // one clock more: the check of the last word has run by now
        if (nw != count / 32 - 2)
            fail($sformatf("%0d valid words out of %0d samples, expected %0d", nw, count, count / 32 - 2));
        $display("case %s: %0d samples, %0d valid words, mean %0.2f", case_name, count, nw,
                 word_cnt > 0 ? word_sum / word_cnt : 0.0);
        rst = 1'b1;
    endtask

    task automatic file_case(input string dir, input string name, input integer expect_code);
        integer count, i;
        read_stream({dir, "/", name, ".txt"}, count);
        start_case(name);
        has_expect = 1'b1;
        steady_expect = expect_code;
        for (i = 0; i <= count; i++) begin
            rst = 1'b0;
            din = (i < count) ? fbits[i] : 1'b0;
            @(negedge clk);
        end
        end_case(count);
        has_expect = 1'b0;
    endtask

    // Start-up (review G4): the decimator runs on constant -1 for 200 clocks (reset lands mid-block, with every state
    // non-zero), then reset and 1101 repeated for 384 clocks; its words are held to su_expect, the first at clock 96.
    task automatic startup_case();
        integer i;
        logic [3:0] pat;
        pat = 4'b1101;
        start_case("startup_before_reset");
        for (i = 0; i < 200; i++) begin         // the stream before the reset: its valid words are checked too
            rst = 1'b0;
            din = 1'b0;
            @(negedge clk);
        end
        start_case("startup_1101");
        su_case = 1'b1;
        su_first = -1;
        for (i = 0; i <= 384; i++) begin
            rst = 1'b0;
            din = (i < 384) ? pat[3 - (i % 4)] : 1'b0;
            @(negedge clk);
        end
        end_case(384);
        su_case = 1'b0;
        if (su_first != 96) fail($sformatf("first valid word at clock %0d, expected 96", su_first));
    endtask

    // The model's bitstream: din follows mdl_dout, resampled at each falling edge; tone_period 0 gives DC at u_dc.
    task automatic model_case(input string name, input real u_dc, input real amp, input integer tone_period,
                              input integer count);
        integer i;
        start_case(name);
        u = u_dc;
        din = mdl_dout;
        for (i = 0; i <= count; i++) begin
            rst = 1'b0;
            if (tone_period > 0) u = u_dc + amp * $sin(6.283185307179586 * i / tone_period);
            @(negedge clk);
            din = mdl_dout;
        end
        end_case(count);
    endtask

    initial begin : main
        string dir;
        if (!$value$plusargs("cases=%s", dir)) dir = "tests/cases";
        @(negedge clk);
        // A 32-sample boxcar holds 8 periods of 1101 (0100) at any phase: 8 x (+2) x 32 x 32 = 16384 (-16384).
        file_case(dir, "decim_ones", 32767);
        file_case(dir, "decim_zeros", -32768);
        file_case(dir, "decim_1101", 16384);
        file_case(dir, "decim_0100", -16384);
        startup_case();
        model_case("model_dc_0.25", 0.25, 0.0, 0, 2048);
        model_case("model_tone_-6dBFS", 0.0, 0.5, 1024, 4096);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
