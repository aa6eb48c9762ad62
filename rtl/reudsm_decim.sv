// reudsm_decim: sinc3 decimator, by 32 (tone mode) or by 256 (monitor mode), 16-bit words
// At ratio R, word k is registered at edge Rk+R after a restart (edge 0 reads the first sample after it); valid from
// word 2 on, the first whole window (review of the second landing, G4). A restart is a reset, or a change of `mode`
// seen at an edge, which clears the filter as reset does (review of the monitor-mode plan, A5).

`timescale 1ns / 1ps

module reudsm_decim (
    input  logic               clk,        // 25 MHz, the modulator's clock
    input  logic               rst,        // synchronous, active high
    input  logic               mode,       // low: tone mode, ratio 32; high: monitor mode, ratio 256
    input  logic               din,        // bitstream: 1 = +1, 0 = -1
    output logic signed [15:0] dout_word,  // two's complement, saturating at +32767 and -32768
    output logic               valid       // high for one clock when a new word is out
);
    // Width: at ratio 256 every sum lies in [-2^24, +2^24] and needs 26 bits signed (2 + 3 log2 256; 25 bits would
    // wrap +2^24, a constant +1 stream, to -2^24). The integrators overflow and wrap modulo 2^26; the combs subtract
    // in the same modulo-2^26 arithmetic, and a result known to lie in the 26-bit range comes out exact. Ratio 32
    // uses the same registers: its sums lie in [-2^15, +2^15].
    localparam int W = 26;
    localparam logic signed [W-1:0] WMAX = 26'sd32767;    // largest 16-bit code; +32768 (all ones in) saturates here
    localparam logic signed [W-1:0] WMIN = -26'sd32768;   // smallest 16-bit code; a +/-1 stream reaches it, never beyond

    logic                mode_q;        // the mode in effect: `mode` at the previous edge
    logic                restart;       // reset, or a change of mode seen at this edge
    logic [7:0]          ph;            // sample count within the block (low 5 bits at ratio 32), 0 at x[Rk]
    logic                run;           // low for the first clock after a restart only: ph = 0 there starts block 0
    logic [1:0]          nst;           // start-up words since the restart, 0..2; at 2 every word is a whole window
    logic signed [W-1:0] i1, i2, i3;    // integrators, wrapping
    logic signed [W-1:0] d1, d2, d3;    // comb delays: each comb's input at the previous word
    logic signed [W-1:0] x, i1n, i2n, i3n, c1, c2, c3, sc;
    logic signed [15:0]  sat;
    logic                strobe;

    assign restart = rst || (mode != mode_q);

    // Integrators unpipelined (three 26-bit adds from din in one 40 ns clock), so that i3 after edge n holds the
    // triple sum up to x[n] and each word ends at the last sample of its block.
    assign x   = din ? 26'sd1 : -26'sd1;
    assign i1n = i1 + x;
    assign i2n = i2 + i1n;
    assign i3n = i3 + i2n;

    // Combs, evaluated at the strobe only (edge Rk+R, when i3 holds the sum up to x[Rk+R-1]): three 26-bit subtracts
    // from registers in one clock, then the scaling and the saturation; 40 ns does not need pipelining.
    assign strobe = run && (ph[4:0] == 5'd0) && (!mode_q || ph[7:5] == 3'd0);
    assign c1 = i3 - d1;
    assign c2 = c1 - d2;
    assign c3 = c2 - d3;

    // Ratio 32: the sum is the word (gain 2^15). Ratio 256: gain 2^24, so the word is the sum over 2^9, rounded to
    // nearest with halves up (2^8 added before the arithmetic shift); +/-2^24 maps to +32768 and -32768.
    assign sc  = mode_q ? ((c3 + 26'sd256) >>> 9) : c3;
    assign sat = (sc > WMAX) ? WMAX[15:0] : (sc < WMIN) ? WMIN[15:0] : sc[15:0];

    always_ff @(posedge clk) begin
        mode_q <= mode;             // loaded under reset too, so that a reset leaves no change pending
        if (restart) begin          // every other register cleared: no unknown state after the first reset edge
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
            ph  <= ph + 8'd1;       // wraps every 256 input clocks; its low 5 bits every 32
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
