`timescale 1ns / 1ps

module bist_reset;

    localparam real HIGH = 1.25;
    localparam real LOW = 2.75;
    localparam int LIMIT = 512;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       checkerboard_only;
    logic       q_unknown;
    logic [7:0] q, q_view;
    logic       ce, we, done, fail;
    logic [4:0] a;
    logic [7:0] d;

    eldcol memory (.clk, .ce, .we, .a, .d, .q(q_view));

    // +q_unknown keeps Q unknown for the whole run
    assign q = q_unknown ? 8'hxx : q_view;

    eldcol_bist controller (
        .clk, .rst_n, .checkerboard_only, .q, .ce, .we, .a, .d, .done, .fail
    );

    int edges;
    int unknown_bits;

    task automatic count_unknowns();
        logic [16:0] outputs;
        outputs = {ce, we, a, d, done, fail};
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits++;
        edges++;
    endtask

    initial begin : main
        int    mode;
        logic  finished;
        string source;

        if (!$value$plusargs("checkerboard_only=%d", mode))
            $fatal(1, "usage: +checkerboard_only=0|1 [+q_unknown]");
        checkerboard_only = mode[0];
        q_unknown = $test$plusargs("q_unknown");
        edges = 0;
        unknown_bits = 0;
        finished = 1'b0;

        // reset from the power-up state, held over four cycles
        #0.5 rst_n = 1'b0;
        #0.1 count_unknowns();
        for (int cycle = 0; cycle < 4; cycle++) begin
            #(LOW - 0.1) clk = 1'b1;
            #0.1 count_unknowns();
            #(HIGH - 0.1) clk = 1'b0;
            #0.1 count_unknowns();
        end
        #0.9 rst_n = 1'b1;
        #0.1 count_unknowns();

        for (int cycle = 0; cycle < LIMIT && !finished; cycle++) begin
            #(LOW - 1.1) clk = 1'b1;
            #0.1 count_unknowns();
            #(HIGH - 0.1) clk = 1'b0;
            #0.1 count_unknowns();
            #0.9;
            finished = done === 1'b1;
        end

        // two more cycles after done
        for (int cycle = 0; cycle < 2; cycle++) begin
            #(LOW - 1.1) clk = 1'b1;
            #0.1 count_unknowns();
            #(HIGH - 0.1) clk = 1'b0;
            #0.1 count_unknowns();
            #0.9;
        end

        if (q_unknown)
            source = "unknown";
        else
            source = "view";
        $display("reset mode %0d q %s edges %0d unknown_bits %0d done %0d",
                 mode, source, edges, unknown_bits, finished);
        $finish;
    end

endmodule
