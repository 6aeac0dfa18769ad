`timescale 1ns / 1ps

// behavioural view, for simulation only
module eldcol #(
    // read access after the CLK rise, ff_hot and ss_cold of the whole macro
    parameter real ACCESS_MIN = 1.20,
    parameter real ACCESS_MAX = 2.36
) (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    output logic [7:0] q
);

    logic [7:0] words [0:31];

    // bits of a word that a write may or may not change
    function automatic logic [7:0] blend(input logic [7:0] held, input logic [7:0] written);
        for (int i = 0; i < 8; i++)
            blend[i] = held[i] === written[i] ? held[i] : 1'bx;
    endfunction

    // an address with unknown bits selects every word that it may name
    function automatic logic selects(input logic [4:0] pattern, input int word);
        selects = 1'b1;
        for (int i = 0; i < 5; i++)
            if ((pattern[i] === 1'b0 || pattern[i] === 1'b1) && pattern[i] !== word[i])
                selects = 1'b0;
    endfunction

    function automatic logic known(input logic [4:0] value);
        known = ^value === 1'b0 || ^value === 1'b1;
    endfunction

    always @(posedge clk) begin : sample
        logic       edge_known;
        logic       must_write, may_write, must_read, may_read;
        logic [7:0] word;

        edge_known = clk === 1'b1;
        must_write = edge_known && ce === 1'b1 && we === 1'b1 && known(a);
        may_write = ce !== 1'b0 && we !== 1'b0;
        must_read = edge_known && ce === 1'b1 && we === 1'b0 && known(a);
        may_read = ce !== 1'b0 && we !== 1'b1;

        // write
        if (must_write)
            words[a] = d;
        else if (may_write)
            for (int w = 0; w < 32; w++)
                if (selects(a, w))
                    words[w] = blend(words[w], d);

        // Q holds through writes and idle cycles. A read turns the bits that
        // it changes unknown at the shortest access and sets the word at the
        // longest, while the bits that keep their value stay, as in the
        // output latch.
        if (must_read || may_read) begin
            word = must_read ? words[a] : 8'hxx;
            q <= #(ACCESS_MIN) blend(q, word);
            q <= #(ACCESS_MAX) word;
        end
    end

endmodule
