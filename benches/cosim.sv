`timescale 1ns / 1ps

// The self-test controller as one d_cosim instance. ngspice hands a d_cosim
// ports bit by bit in the order of the instance line, so the controller's pins
// are packed into one input and one output vector, most significant bit first.
module eldcol_cosim (
    input  wire [10:0] pins_in,
    output wire [24:0] pins_out
);

    wire       clk = pins_in[10];
    wire       rst_n = pins_in[9];
    wire       checkerboard_only = pins_in[8];
    wire [7:0] q = pins_in[7:0];

    wire       ce;
    wire       we;
    wire [4:0] a;
    wire [7:0] d;
    wire       done;
    wire       fail;
    reg  [7:0] reads;

    eldcol_bist controller (
        .clk(clk),
        .rst_n(rst_n),
        .checkerboard_only(checkerboard_only),
        .q(q),
        .ce(ce),
        .we(we),
        .a(a),
        .d(d),
        .done(done),
        .fail(fail)
    );

    // Status leaves at the falling edge, as the commands do. An output of the
    // d_cosim that moved at the rising edge, while the macro starts a read,
    // met rejected analog steps and Icarus refused to step back in time.
    reg done_seen;
    reg fail_seen;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reads <= 8'd0;
            done_seen <= 1'b0;
            fail_seen <= 1'b0;
        end else begin
            if (controller.check)
                reads <= reads + 8'd1;
            done_seen <= done;
            fail_seen <= fail;
        end
    end

    assign pins_out = {ce, we, a, d, done_seen, fail_seen, reads};

endmodule
