`timescale 1ns / 1ps

module bist_view;

    localparam real HIGH = 1.25;
    localparam real LOW = 2.75;

    logic       clk = 1'b0;
    logic       ce = 1'b0;
    logic       we = 1'b0;
    logic [4:0] a = 5'd0;
    logic [7:0] d = 8'h00;
    logic [7:0] q;

    eldcol memory (.clk, .ce, .we, .a, .d, .q);

    int checks = 0;
    int errors = 0;

    task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
        checks++;
        if (got !== want) begin
            errors++;
            $display("view mismatch at %0.2f ns: %s gives %b, not %b", $realtime, what, got, want);
        end
    endtask

    // one cycle: inputs set in the low phase, taken at the rising edge
    task automatic cycle(input logic enable, input logic write, input logic [4:0] address,
                         input logic [7:0] data);
        ce = enable;
        we = write;
        a = address;
        d = data;
        #(LOW) clk = 1'b1;
        #(HIGH) clk = 1'b0;
    endtask

    task automatic write_word(input logic [4:0] address, input logic [7:0] data);
        cycle(1'b1, 1'b1, address, data);
    endtask

    // a read, with Q checked before the shortest access, inside the window and after the longest
    task automatic read_word(input logic [4:0] address, input logic [7:0] early,
                             input logic [7:0] window, input logic [7:0] late);
        ce = 1'b1;
        we = 1'b0;
        a = address;
        #(LOW) clk = 1'b1;
        #(memory.ACCESS_MIN - 0.05) check("Q before the shortest access", q, early);
        #0.1 check("Q inside the access window", q, window);
        #(HIGH - memory.ACCESS_MIN - 0.05) clk = 1'b0;
        #(memory.ACCESS_MAX - HIGH + 0.05) check("Q after the longest access", q, late);
        #(LOW - memory.ACCESS_MAX + HIGH - 0.05);
        ce = 1'b0;
        clk = 1'b1;
        #(HIGH) clk = 1'b0;
        check("Q a cycle later", q, late);
    endtask

    initial begin
        check("Q at power-up", q, 8'hxx);

        // writes and reads, Q held through writes and idle cycles
        write_word(5'd5, 8'ha5);
        write_word(5'd6, 8'h3c);
        read_word(5'd5, 8'hxx, 8'hxx, 8'ha5);
        write_word(5'd6, 8'h3c);
        check("Q after a write", q, 8'ha5);
        cycle(1'b0, 1'b1, 5'd5, 8'h00);
        check("Q after an idle cycle", q, 8'ha5);
        read_word(5'd6, 8'ha5, 8'bx01x_x10x, 8'h3c);
        read_word(5'd6, 8'h3c, 8'h3c, 8'h3c);
        read_word(5'd5, 8'h3c, 8'bx01x_x10x, 8'ha5);

        // unknown CE on a write: the word may change where D differs, Q holds
        cycle(1'bx, 1'b1, 5'd5, 8'ha4);
        check("Q after an unknown CE on a write", q, 8'ha5);
        read_word(5'd5, 8'ha5, 8'b1010_010x, 8'b1010_010x);

        // unknown WE: the word may change and Q is unknown
        write_word(5'd6, 8'h3c);
        cycle(1'b1, 1'bx, 5'd6, 8'h3d);
        #(memory.ACCESS_MAX - HIGH + 0.05) check("Q after an unknown WE", q, 8'hxx);
        read_word(5'd6, 8'hxx, 8'hxx, 8'b0011_110x);

        // unknown address bit on a write: both words it may name
        write_word(5'd2, 8'h00);
        write_word(5'd3, 8'hff);
        write_word(5'd4, 8'h5a);
        cycle(1'b1, 1'b1, 5'b0001x, 8'hff);
        read_word(5'd2, 8'b0011_110x, 8'hxx, 8'hxx);
        read_word(5'd3, 8'hxx, 8'hxx, 8'hff);
        read_word(5'd4, 8'hff, 8'bx1x1_1x1x, 8'h5a);

        // unknown data bits are stored as unknown
        write_word(5'd7, 8'b1x0x_0000);
        read_word(5'd7, 8'h5a, 8'bxx0x_x0x0, 8'b1x0x_0000);

        // unknown address bit on a read
        read_word(5'b1x000, 8'b1x0x_0000, 8'bxxxx_xxxx, 8'hxx);

        // a rise of CLK to unknown may or may not write
        write_word(5'd8, 8'h0f);
        ce = 1'b1;
        we = 1'b1;
        a = 5'd8;
        d = 8'hf0;
        #(LOW) clk = 1'bx;
        #(HIGH) clk = 1'b0;
        read_word(5'd8, 8'hxx, 8'hxx, 8'hxx);

        $display("view checks %0d errors %0d", checks, errors);
        $finish;
    end

endmodule
