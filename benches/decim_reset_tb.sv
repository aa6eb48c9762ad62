// decim_reset_tb: reset test of reudsm_decim
// Usage: iverilog -g2012 -s decim_reset_tb; vvp ... Prints x_outputs = N, the clocks with an unknown output bit.

`timescale 1ns / 1ps

module decim_reset_tb;
    localparam int RST_CLOCKS = 4;
    localparam int RUN_CLOCKS = 400;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        din = 1'b1;
    logic signed [15:0] dout_word;
    logic        valid;
    integer      x_outputs = 0;
    integer      checked = 0;
    integer      words = 0;
    integer      i;
    logic [3:0]  pat = 4'b1101;

    always #20 clk = ~clk;          // 25 MHz

    reudsm_decim dut (.clk(clk), .rst(rst), .din(din), .dout_word(dout_word), .valid(valid));

    // Reset for 4 clocks, then 1101 repeated for 400; check every output bit for X or Z after each rising edge.
    initial begin
        // Before the first edge the outputs are unknown: the check below starts after the first reset edge.
        #1;
        if (^{dout_word, valid} !== 1'bx) $display("note: outputs already known before the first reset edge");
        @(negedge clk);                     // after the first rising edge, which is under reset
        for (i = 0; i < RST_CLOCKS + RUN_CLOCKS; i++) begin
            checked++;
            if (^{dout_word, valid} === 1'bx) begin   // the XOR of all bits is X when any bit is X or Z
                x_outputs++;
                if (x_outputs <= 10) $display("unknown output after clock %0d: dout_word %b valid %b", i, dout_word, valid);
            end else if (valid) begin
                words++;
            end
            rst = (i < RST_CLOCKS - 1);     // high at the first RST_CLOCKS rising edges (the first is already past)
            din = pat[3 - (i % 4)];
            @(negedge clk);
        end
        if (checked != RST_CLOCKS + RUN_CLOCKS) $fatal(1, "decim_reset_tb: %0d clocks checked", checked);
        if (words == 0) $fatal(1, "decim_reset_tb: no word came out after reset");
        $display("checked %0d clocks, %0d words", checked, words);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule
