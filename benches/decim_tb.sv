// decim_tb: self-checking bench of reudsm_decim
// Usage: iverilog -g2012 -s decim_tb; vvp ... +cases=DIR (the streams' folder, default tests/cases). Prints failures = N.

`timescale 1ns / 1ps

module decim_tb;
    localparam int NMAX = 16384;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        mode = 1'b0;       // low: ratio 32; high: ratio 256
    logic        din = 1'b1;
    real         u = 0.0;
    logic        mdl_dout;
    logic signed [15:0] dout_word;
    logic        valid;

    always #20 clk = ~clk;          // 25 MHz

    reudsm_decim dut (.clk(clk), .rst(rst), .mode(mode), .din(din), .dout_word(dout_word), .valid(valid));
    reudsm_model mdl (.clk(clk), .rst(rst), .u(u), .dout(mdl_dout));

    // Build the references: h = boxR * boxR * boxR, 3R - 2 taps; [0] ratio 32 (94 taps), [1] ratio 256 (766 taps)
    integer h [0:1][0:765];
    integer h2 [0:510];

    initial begin : build_h
        integer md, r, m, a, s;
        for (md = 0; md < 2; md++) begin
            r = md ? 256 : 32;
            for (m = 0; m <= 2 * r - 2; m++) begin          // box * box: triangle
                h2[m] = 0;
                for (a = 0; a < r; a++) if (m - a >= 0 && m - a < r) h2[m] += 1;
            end
            s = 0;
            for (m = 0; m <= 3 * r - 3; m++) begin          // (box * box) * box
                h[md][m] = 0;
                for (a = 0; a <= 2 * r - 2; a++) if (m - a >= 0 && m - a < r) h[md][m] += h2[a];
                s += h[md][m];
            end
            if (s != r * r * r || h[md][0] != 1 || h[md][3 * r - 3] != 1
                || h[md][(3 * r - 3) / 2] != h[md][3 * r / 2 - 1])
                $fatal(1, "decim_tb: the sinc3 weights at ratio %0d are wrong (sum %0d)", r, s);
        end
    end

    // Record what the decimator saw since its last restart, and its words
    logic   xs [0:NMAX-1];          // x[n], n = 0 at the first edge after a restart
    integer n = 0;                  // edges since the last restart (its own edges not counted)
    logic   mode_seen = 1'b0;       // mode at the previous edge
    integer md = 0;                 // ratio in effect: 0 for 32, 1 for 256
    integer seg = -1;               // restarts in the case, 0 at its first reset: the segment the words belong to
    logic   in_restart = 1'b0;      // the previous edge restarted the filter (reset is held for several)
    integer failures = 0;
    string  case_name = "";
    integer nw [0:1];               // valid words of the case at each ratio
    real    word_sum [0:1];         // their sum, for the printed mean
    integer held [0:1];             // blocks ended with valid low (the start-up words)
    integer tot_words [0:1] = '{0, 0};
    integer tot_held [0:1] = '{0, 0};
    integer tot_up = 0;             // ratio-256 words rounded up, and those exactly half way
    integer tot_half = 0;
    // Words written as numbers, by segment: num_w[s][k] is word k of segment s (k = 2..15), when num_on[s]
    logic   num_on [0:3];
    integer num_w [0:3][2:15];
    integer first_valid [0:3];      // clock of each segment's first valid word, -1 before it

    logic   ref_up, ref_half;       // set by ref_word: the word was rounded up; it lay exactly half way

    function automatic integer ref_word(input integer m, input integer k);
        integer j, e, r, acc, w;
        r = m ? 256 : 32;
        acc = 0;
        e = r * k + r - 1;
        for (j = 0; j <= 3 * r - 3; j++)
            if (e - j >= 0) acc += xs[e - j] ? h[m][j] : -h[m][j];
        if (m) begin                // gain 2^24: over 2^9, to nearest, halves up
            w = (acc + 256) >>> 9;
            ref_up = (w != (acc >>> 9));
            ref_half = ((acc & 511) == 256);
        end else begin
            w = acc;
            ref_up = 1'b0;
            ref_half = 1'b0;
        end
        if (w > 32767) w = 32767;
        if (w < -32768) w = -32768;
        return w;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 10) $display("mismatch %0d: %s: %s", failures, case_name, what);
    endtask

    // Inputs change at falling edges only, so the bench reads at the rising edge exactly what the decimator reads.
    // A rising edge under reset, or one that sees mode differ from the previous edge's, restarts the count: edge 0 is
    // the first after it, and the ratio is the new mode's.
    always @(posedge clk) begin
        if (rst || mode !== mode_seen) begin
            if (!in_restart) seg = seg + 1;
            in_restart = 1'b1;
            n = 0;
        end else begin
            in_restart = 1'b0;
            if (n >= NMAX) $fatal(1, "decim_tb: segment longer than %0d samples", NMAX);
            xs[n] = din;
            n = n + 1;
        end
        mode_seen = mode;
        md = mode ? 1 : 0;
    end

    // After edge e = n - 1 (e = -1 at a restart) at ratio R: valid expected exactly when e = Rk + R with k >= 2.
    always @(negedge clk) begin : check
        integer r, k, e, w;
        logic   want;
        r = md ? 256 : 32;
        e = n - 1;
        want = (e >= 3 * r) && (e % r == 0);
        k = (e - r) / r;
        if (e >= r && e % r == 0 && !want) held[md]++;
        if (valid !== 1'b0 && valid !== 1'b1)
            fail($sformatf("valid unknown after clock %0d", e));
        else if (valid !== want)
            fail($sformatf("ratio %0d: valid %0b after clock %0d (word %0d), expected %0b", r, valid, e, dout_word,
                           want));
        else if (valid) begin
            nw[md]++;
            w = ref_word(md, k);
            if (dout_word !== 16'(w))
                fail($sformatf("ratio %0d, word %0d: got %0d, reference %0d", r, k, dout_word, w));
            if (seg >= 0 && seg <= 3) begin
                if (first_valid[seg] < 0) first_valid[seg] = e;
                if (num_on[seg] && (k > 15 || dout_word !== 16'(num_w[seg][k])))
                    fail($sformatf("ratio %0d, segment %0d, word %0d: got %0d, expected %0d", r, seg, k, dout_word,
                                   k > 15 ? 0 : num_w[seg][k]));
            end
            if (ref_up) tot_up++;
            if (ref_half) tot_half++;
            word_sum[md] += $itor(dout_word);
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

    // Words of segment s written as numbers: words 2..15 all equal to code
    task automatic num_all(input integer s, input integer code);
        integer k;
        num_on[s] = 1'b1;
        for (k = 2; k <= 15; k++) num_w[s][k] = code;
    endtask

    // Reset for 3 clocks with mode at m; the case's segments, their numbers and its tallies cleared.
    task automatic start_case(input string name, input logic m);
        integer s;
        case_name = name;
        rst = 1'b1;
        mode = m;
        seg = -1;
        in_restart = 1'b0;
        for (s = 0; s <= 3; s++) begin
            num_on[s] = 1'b0;
            first_valid[s] = -1;
        end
        repeat (3) @(negedge clk);
        for (s = 0; s <= 1; s++) begin
            nw[s] = 0;
            word_sum[s] = 0.0;
            held[s] = 0;
        end
    endtask

    // One clock more (the check of the last word has run by then); n32 and n256 valid words were due at each ratio.
    task automatic end_case(input integer count, input integer n32, input integer n256);
        integer m;
        string  line;
        @(negedge clk);
        if (nw[0] != n32 || nw[1] != n256)
            fail($sformatf("%0d and %0d valid words at ratios 32 and 256 out of %0d samples, expected %0d and %0d",
                           nw[0], nw[1], count, n32, n256));
        line = $sformatf("case %s: %0d samples", case_name, count);
        for (m = 0; m <= 1; m++)
            if (nw[m] + held[m] > 0)
                line = {line, $sformatf("; ratio %0d: %0d valid words, %0d held low, mean %0.2f", m ? 256 : 32, nw[m],
                                        held[m], nw[m] > 0 ? word_sum[m] / nw[m] : 0.0)};
        $display("%s", line);
        tot_words[0] += nw[0];
        tot_words[1] += nw[1];
        tot_held[0] += held[0];
        tot_held[1] += held[1];
        rst = 1'b1;
    endtask

    task automatic first_at(input integer s, input integer clock);
        if (first_valid[s] != clock)
            fail($sformatf("segment %0d: first valid word at clock %0d, expected %0d", s, first_valid[s], clock));
    endtask

    // A stream file at one ratio; every whole-window word is expect_code.
    task automatic file_case(input string dir, input string name, input logic m, input integer expect_code);
        integer count, i, r;
        r = m ? 256 : 32;
        read_stream({dir, "/", name, ".txt"}, count);
        start_case(name, m);
        num_all(0, expect_code);
        for (i = 0; i <= count; i++) begin
            rst = 1'b0;
            din = (i < count) ? fbits[i] : 1'b0;
            @(negedge clk);
        end
        end_case(count, m ? 0 : count / r - 2, m ? count / r - 2 : 0);
        first_at(0, 3 * r);
    endtask

    // Start-up (review G4): the decimator runs on constant -1 for `pre` clocks (reset lands mid-block, with every state
    // non-zero), then reset and 1101 repeated for 12 blocks; its words 2..11 are +16384, the first at clock 3R.
    task automatic startup_case(input logic m, input integer pre);
        integer i, r;
        logic [3:0] pat;
        pat = 4'b1101;
        r = m ? 256 : 32;
        start_case(m ? "monitor_before_reset" : "startup_before_reset", m);
        for (i = 0; i < pre; i++) begin         // the stream before the reset: its valid words are checked too
            rst = 1'b0;
            din = 1'b0;
            @(negedge clk);
        end
        start_case(m ? "monitor_startup_1101" : "startup_1101", m);
        num_all(0, 16384);
        for (i = 0; i <= 12 * r; i++) begin
            rst = 1'b0;
            din = (i < 12 * r) ? pat[3 - (i % 4)] : 1'b0;
            @(negedge clk);
        end
        end_case(12 * r, m ? 0 : 10, m ? 10 : 0);
        first_at(0, 3 * r);
    endtask

    // Mode change (review A5) off a block boundary, written as numbers: reset at mode m0, pattern p0 for `pre` clocks,
    // then mode flipped at clock `pre` (the restart; its sample is dropped), then pattern p1 for 12 blocks of the new
    // ratio. Each whole-window word is 16384 times the pattern's mean over 0.5: +16384 for 1101, -16384 for 0100.
    task automatic change_case(input string name, input logic m0, input logic [3:0] p0, input integer code0,
                               input integer pre, input logic [3:0] p1, input integer code1);
        integer i, r0, r1;
        r0 = m0 ? 256 : 32;
        r1 = m0 ? 32 : 256;
        start_case(name, m0);
        num_all(0, code0);
        num_all(1, code1);
        for (i = 0; i < pre; i++) begin
            rst = 1'b0;
            din = p0[3 - (i % 4)];
            @(negedge clk);
        end
        mode = ~m0;                             // seen at clock `pre`: the restart
        din = 1'b1;
        @(negedge clk);
        for (i = 0; i <= 12 * r1; i++) begin
            din = (i < 12 * r1) ? p1[3 - (i % 4)] : 1'b0;
            @(negedge clk);
        end
        // Before the change, valid words at clocks 3 r0, 4 r0, ... up to pre - 1; after it, 10.
        end_case(pre + 1 + 12 * r1, m0 ? 10 : (pre - 1) / r0 - 2, m0 ? (pre - 1) / r0 - 2 : 10);
        first_at(0, 3 * r0);
        first_at(1, 3 * r1);
    endtask

    // Rounding at ratio 256: alternating +1/-1 (every boxcar sum 0, every word 0) with x[1025] raised to +1 and x[1792]
    // lowered to -1. With h[254] = h[511] = 32640 and h[255] = h[510] = 32896, x[1025] adds 2 h[254] / 512 = 127.5 to
    // word 4 and 2 h[510] / 512 = 128.5 to word 5; x[1792] takes 128.5 from word 7 and 127.5 from word 8. Halves up:
    // 128, 129, -128, -127 (truncation would give 127, 128, -129, -128; halves to even 128, 128, -128, -128).
    task automatic halves_case();
        integer i;
        logic b;
        start_case("monitor_halves", 1'b1);
        num_all(0, 0);
        num_w[0][4] = 128;
        num_w[0][5] = 129;
        num_w[0][7] = -128;
        num_w[0][8] = -127;
        for (i = 0; i <= 12 * 256; i++) begin
            rst = 1'b0;
            b = (i % 2 == 0);
            if (i == 1025) b = 1'b1;
            if (i == 1792) b = 1'b0;
            din = (i < 12 * 256) ? b : 1'b0;
            @(negedge clk);
        end
        end_case(12 * 256, 0, 10);
        first_at(0, 768);
    endtask

    // The model's bitstream: din follows mdl_dout, resampled at each falling edge; tone_period 0 gives DC at u_dc.
    // The mode is m throughout, except that it is flipped from clock flip_at[j] on (in order; -1: unused).
    task automatic model_case(input string name, input logic m, input real u_dc, input real amp,
                              input integer tone_period, input integer count, input integer n32, input integer n256,
                              input integer flip0 = -1, input integer flip1 = -1, input integer flip2 = -1,
                              input integer flip3 = -1);
        integer i;
        start_case(name, m);
        u = u_dc;
        din = mdl_dout;
        for (i = 0; i <= count; i++) begin
            rst = 1'b0;
            if (i == flip0 || i == flip1 || i == flip2 || i == flip3) mode = ~mode;
            if (tone_period > 0) u = u_dc + amp * $sin(6.283185307179586 * i / tone_period);
            @(negedge clk);
            din = mdl_dout;
        end
        end_case(count, n32, n256);
    endtask

    initial begin : main
        string dir;
        if (!$value$plusargs("cases=%s", dir)) dir = "tests/cases";
        @(negedge clk);
        // Ratio 32: a 32-sample boxcar holds 8 periods of 1101 (0100) at any phase: 8 x (+2) x 32 x 32 = 16384
        // (-16384).
        file_case(dir, "decim_ones", 1'b0, 32767);
        file_case(dir, "decim_zeros", 1'b0, -32768);
        file_case(dir, "decim_1101", 1'b0, 16384);
        file_case(dir, "decim_0100", 1'b0, -16384);
        // Ratio 256: 64 periods at any phase: 64 x (+2) x 256 x 256 = 2^23, over 2^9: 16384 (-16384); +/-2^24 at
        // full scale gives +32768, saturated to +32767, and -32768.
        file_case(dir, "decim256_ones", 1'b1, 32767);
        file_case(dir, "decim256_zeros", 1'b1, -32768);
        file_case(dir, "decim256_1101", 1'b1, 16384);
        file_case(dir, "decim256_0100", 1'b1, -16384);
        startup_case(1'b0, 200);                // reset 8 clocks into block 6
        startup_case(1'b1, 1000);               // reset 232 clocks into block 3
        // 200 = 6 x 32 + 8 and 1000 = 3 x 256 + 232: both changes off a block boundary
        change_case("change_32_to_256", 1'b0, 4'b0100, -16384, 200, 4'b1101, 16384);
        change_case("change_256_to_32", 1'b1, 4'b1101, 16384, 1000, 4'b0100, -16384);
        halves_case();
        model_case("model_dc_0.25", 1'b0, 0.25, 0.0, 0, 2048, 62, 0);
        model_case("model_tone_-6dBFS", 1'b0, 0.0, 0.5, 1024, 4096, 126, 0);
        model_case("monitor_dc_0.25", 1'b1, 0.25, 0.0, 0, 4096, 0, 14);
        model_case("monitor_tone_-6dBFS", 1'b1, 0.0, 0.5, 2048, 8192, 0, 30);
        // Changes at clocks 300 (32 -> 256: 7 words before it, valid at 96..288), 1914 (256 -> 32, 1613 clocks after
        // the restart, 77 into block 6: 4 words, at 768..1536), 2015 and 2016 (a one-clock pulse of mode: 1 word
        // before it, at 96 of 100), then 324 clocks at ratio 32 (8 words, at 96..320).
        model_case("model_mode_changes", 1'b0, 0.1, 0.4, 1024, 2341, 16, 4, 300, 1914, 2015, 2016);
        $display("ratio 32: %0d words checked, %0d held low", tot_words[0], tot_held[0]);
        $display("ratio 256: %0d words checked, %0d held low; %0d rounded up, %0d of them exactly half way",
                 tot_words[1], tot_held[1], tot_up, tot_half);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
