// reudsm_decim: sinc3 decimate-by-32 filter, 16-bit words
// Word k is registered at edge 32k+32 (edge 0 reads the first sample after reset); valid from word 2 on, the first
// whole window (review of the second landing, G4).

`timescale 1ns / 1ps

module reudsm_decim (
    input  logic               clk,        // 25 MHz, the modulator's clock
    input  logic               rst,        // synchronous, active high
    input  logic               din,        // bitstream: 1 = +1, 0 = -1
    output logic signed [15:0] dout_word,  // two's complement, saturating at +32767 and -32768
    output logic               valid       // high for one clock when a new word is out
);
    // Width: every word lies in [-32768, +32768] and needs 17 bits signed (2 + 3 log2 32). The integrators
    // overflow and wrap modulo 2^17; the combs subtract in the same modulo-2^17 arithmetic, and a result known to lie in
    // the 17-bit range comes out exact. Nothing wider is needed.
    localparam int W = 17;
    localparam logic signed [W-1:0] WMAX = 17'sd32767;    // largest 16-bit code; +32768 (all ones in) saturates here
    localparam logic signed [W-1:0] WMIN = -17'sd32768;   // smallest 16-bit code; a +/-1 stream reaches it, never beyond

    logic [4:0]          ph;            // sample count within the block of 32, 0 at the edge that reads x[32k]
    logic                run;           // low for the first clock after reset only: ph = 0 there starts block 0, not ends one
    logic [1:0]          nst;           // start-up words seen since reset, 0..2; at 2 every word is a whole window
    logic signed [W-1:0] i1, i2, i3;    // integrators, wrapping
    logic signed [W-1:0] d1, d2, d3;    // comb delays: each comb's input at the previous word
    logic signed [W-1:0] x, i1n, i2n, i3n, c1, c2, c3;
    logic signed [15:0]  sat;
    logic                strobe;

    // Integrators unpipelined (three 17-bit adds from din in one 40 ns clock), so that i3 after edge n holds the
    // triple sum up to x[n] and each word ends at the last sample of its block.
    assign x   = din ? 17'sd1 : -17'sd1;
    assign i1n = i1 + x;
    assign i2n = i2 + i1n;
    assign i3n = i3 + i2n;

    // Combs, evaluated at the strobe only (edge 32k+32, when i3 holds the sum up to x[32k+31]): three 17-bit subtracts
    // from registers in one clock, then the saturation; 32 clocks would allow pipelining, 40 ns does not need it.
    assign strobe = run && (ph == 5'd0);
    assign c1 = i3 - d1;
    assign c2 = c1 - d2;
    assign c3 = c2 - d3;

    assign sat = (c3 > WMAX) ? WMAX[15:0] : (c3 < WMIN) ? WMIN[15:0] : c3[15:0];

    always_ff @(posedge clk) begin
        if (rst) begin              // every register reset: no unknown state after the first reset edge
            ph        <= '0;
            run       <= 1'b0;
            nst       <= '0;
            i1        <= '0;
            i2        <= '0;
            i3        <= '0;
            d1        <= '0;
            d2        <= '0;
            d3        <= '0;
            dout_word <= '0;
            valid     <= 1'b0;
        end else begin
            ph  <= ph + 5'd1;       // wraps every 32 input clocks
            run <= 1'b1;
            i1  <= i1n;
            i2  <= i2n;
            i3  <= i3n;
            valid <= strobe && nst[1];
            if (strobe) begin
                d1        <= i3;
                d2        <= c1;
                d3        <= c2;
                if (nst[1]) dout_word <= sat;
                else        nst       <= nst + 2'd1;
            end
        end
    end
endmodule
