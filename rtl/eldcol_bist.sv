`timescale 1ns / 1ps

// March C- self-test for eldcol, followed by the physical checkerboard. The
// macro samples CE, WE, A and D at the rising edge of CLK, so every command is
// launched at the falling edge, and Q of a read is sampled at the rising edge
// one cycle after the read's own edge.
module eldcol_bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       checkerboard_only,
    input  logic [7:0] q,
    output logic       ce,
    output logic       we,
    output logic [4:0] a,
    output logic [7:0] d,
    output logic       done,
    output logic       fail
);

    // elements: 0 up w(b); 1 up r(b) w(~b); 2 up r(~b) w(b); 3 down r(b) w(~b);
    // 4 down r(~b) w(b); 5 down r(b); 6 w(c); 7 r(c). b follows A[0], c is the
    // physical checkerboard, and 6 and 7 step 0, 1, 3, 2, 4, 5, 7, 6, ...
    localparam logic [2:0] LAST_MARCH = 3'd5;
    localparam logic [2:0] WRITE_CHECKERBOARD = 3'd6;
    localparam logic [2:0] READ_CHECKERBOARD = 3'd7;

    logic [1:0] released;
    logic       running;
    logic       finished;
    logic [2:0] element;
    logic [4:0] count;
    logic       second;
    logic [7:0] expected;

    logic       command_write;
    logic [4:0] address;
    logic [7:0] data;
    logic       paired;

    logic       check;
    logic [7:0] check_data;
    logic       compare;
    logic [7:0] compare_data;
    logic [7:0] read_data;

    logic [7:0] background;
    logic [7:0] checkerboard;

    // command of the current step
    assign paired = element >= 3'd1 && element <= 3'd4;
    assign address = element <= 3'd2 ? count
                   : element <= LAST_MARCH ? ~count
                   : {count[4:2], count[1], count[1] ^ count[0]};
    assign background = {8{address[0]}};
    assign checkerboard = {8{~(address[1] ^ address[0])}};

    always_comb begin
        command_write = 1'b0;
        data = 8'h00;
        case (element)
            3'd0: begin
                command_write = 1'b1;
                data = background;
            end
            3'd1, 3'd3: begin
                command_write = second;
                data = second ? ~background : background;
            end
            3'd2, 3'd4: begin
                command_write = second;
                data = second ? background : ~background;
            end
            3'd5: begin
                data = background;
            end
            WRITE_CHECKERBOARD: begin
                command_write = 1'b1;
                data = checkerboard;
            end
            READ_CHECKERBOARD: begin
                data = checkerboard;
            end
        endcase
    end

    // The reset is released through two flops, so that every register of the
    // sequencer leaves reset at the same edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            released <= 2'b00;
        else
            released <= {released[0], 1'b1};
    end

    // sequencer, launched at the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            finished <= 1'b0;
            element <= 3'd0;
            count <= 5'd0;
            second <= 1'b0;
            ce <= 1'b0;
            we <= 1'b0;
            a <= 5'd0;
            d <= 8'h00;
            expected <= 8'h00;
        end else if (released[1] && !running && !finished) begin
            running <= 1'b1;
            element <= checkerboard_only ? WRITE_CHECKERBOARD : 3'd0;
        end else if (running) begin
            ce <= 1'b1;
            we <= command_write;
            a <= address;
            d <= command_write ? data : 8'h00;
            expected <= data;

            if (paired && !second) begin
                second <= 1'b1;
            end else begin
                second <= 1'b0;
                count <= count + 5'd1;
                if (count == 5'd31) begin
                    if (element == READ_CHECKERBOARD) begin
                        running <= 1'b0;
                        finished <= 1'b1;
                    end
                    element <= element + 3'd1;
                end
            end
        end else if (finished) begin
            ce <= 1'b0;
            we <= 1'b0;
            a <= 5'd0;
            d <= 8'h00;
        end
    end

    // Q is taken into a register at the rising edge after the read's own, so
    // the macro has the whole cycle for its access, and compared one edge later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check <= 1'b0;
            check_data <= 8'h00;
            compare <= 1'b0;
            fail <= 1'b0;
            done <= 1'b0;
        end else begin
            check <= ce && !we;
            check_data <= expected;
            compare <= check;
            if (compare && read_data !== compare_data)
                fail <= 1'b1;
            // done comes with the compare of the last read
            if (finished && !ce && !check)
                done <= 1'b1;
        end
    end

    always_ff @(posedge clk) begin
        read_data <= q;
        compare_data <= check_data;
    end

endmodule
