// decim_reset_tb: reset test of reudsm_decim
// Usage: iverilog -g2012 -s decim_reset_tb; vvp ... Prints x_outputs = N, the clocks with an unknown output bit.

`timescale 1ns / 1ps

module decim_reset_tb;
    localparam int RST_CLOCKS = 4;
    localparam int RUN32 = 400;         // clocks at ratio 32: words at 96..384 after its start, 10
    localparam int RUN256 = 1100;       // clocks at ratio 256: words at 768 and 1024 after its start, 2

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        din = 1'b1;
    logic        mode_t = 1'b0;         // dut_t: reset in the tone mode, then the monitor mode
    logic        mode_m = 1'b1;         // dut_m: reset in the monitor mode, then the tone mode
    logic signed [15:0] word_t, word_m;
    logic        valid_t, valid_m;
    integer      x_outputs = 0;
    integer      checked = 0;
    integer      words [0:3] = '{0, 0, 0, 0};   // dut_t at 32 and 256, dut_m at 32 and 256
    integer      i;
    logic [3:0]  pat = 4'b1101;

    always #20 clk = ~clk;          // 25 MHz

    reudsm_decim dut_t (.clk(clk), .rst(rst), .mode(mode_t), .din(din), .dout_word(word_t), .valid(valid_t));
    reudsm_decim dut_m (.clk(clk), .rst(rst), .mode(mode_m), .din(din), .dout_word(word_m), .valid(valid_m));

    // Reset for 4 clocks, then 1101 repeated for 1500, each decimator at one ratio and then the other; check every
    // output bit of both for X or Z after each rising edge.
    initial begin
        // Before the first edge the outputs are unknown: the check below starts after the first reset edge.
        #1;
        if (^{word_t, valid_t, word_m, valid_m} !== 1'bx)
            $display("note: outputs already known before the first reset edge");
        @(negedge clk);                     // after the first rising edge, which is under reset
        for (i = 0; i < RST_CLOCKS + RUN32 + RUN256; i++) begin
            checked++;
            if (^{word_t, valid_t, word_m, valid_m} === 1'bx) begin   // X when any bit is X or Z
                x_outputs++;
                if (x_outputs <= 10)
                    $display("unknown output after clock %0d: tone first %b %b, monitor first %b %b", i, word_t,
                             valid_t, word_m, valid_m);
            end else begin
                if (valid_t) words[mode_t ? 1 : 0]++;
                if (valid_m) words[mode_m ? 3 : 2]++;
            end
            rst = (i < RST_CLOCKS - 1);     // high at the first RST_CLOCKS rising edges (the first is already past)
            mode_t = (i >= RST_CLOCKS - 1 + RUN32);
            mode_m = (i < RST_CLOCKS - 1 + RUN256);
            din = pat[3 - (i % 4)];
            @(negedge clk);
        end
        if (checked != RST_CLOCKS + RUN32 + RUN256) $fatal(1, "decim_reset_tb: %0d clocks checked", checked);
        if (words[0] == 0 || words[1] == 0 || words[2] == 0 || words[3] == 0)
            $fatal(1, "decim_reset_tb: a mode gave no word (tone first %0d, %0d; monitor first %0d, %0d)", words[0],
                   words[1], words[2], words[3]);
        $display("checked %0d clocks; tone first: %0d words at 32, %0d at 256; monitor first: %0d at 256, %0d at 32",
                 checked, words[0], words[1], words[3], words[2]);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule
