`timescale 1ns / 1ps

module bist_bench;

    localparam real HIGH = 1.25;
    localparam real LOW = 2.75;
    localparam int LIMIT = 512;
    localparam int SHOWN = 10;

    typedef enum int {
        NONE, STUCK, NO_RISE, NO_FALL, COUPLING_SET, COUPLING_INVERT, COUPLING_STATE, ROW_ALIAS, NO_ACCESS
    } kind_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       checkerboard_only;
    logic [7:0] q;
    logic       ce, we, done, fail;
    logic [4:0] a;
    logic [7:0] d;

    eldcol memory (.clk, .ce, .we, .a, .d, .q);

    eldcol_bist controller (
        .clk, .rst_n, .checkerboard_only, .q, .ce, .we, .a, .d, .done, .fail
    );

    always begin
        #(LOW) clk = 1'b1;
        #(HIGH) clk = 1'b0;
    end

    // reference sequence: element, write, address, data
    logic [23:0] reference [0:LIMIT - 1];
    int          steps;
    int          reads;

    // fault under test
    kind_t kind;
    int    victim_word, victim_bit, aggressor_word, aggressor_bit;
    logic  trigger, value;
    int    flip_read;

    logic       previous_victim, previous_aggressor;
    int         read_count;
    logic       swapped;
    int         swapped_word;
    logic [7:0] saved_word;
    int         q_errors;
    logic       checking_q;

    // Reads that reach no cell and the read with a flipped bit are made by
    // placing a word in the view's storage in the low phase before the read's
    // edge and restoring it just after the edge, when the view has taken it.
    always @(negedge clk) begin
        #1.0;
        if (ce === 1'b1 && we === 1'b0) begin
            if (kind == NO_ACCESS && a == victim_word)
                place(a, q);
            if (read_count == flip_read)
                place(a, memory.words[a] ^ (8'h01 << (read_count % 8)));
            read_count++;
        end
    end

    task automatic place(input int word, input logic [7:0] content);
        swapped = 1'b1;
        swapped_word = word;
        saved_word = memory.words[word];
        memory.words[word] = content;
    endtask

    // cell faults, applied after the view has taken a write
    always @(posedge clk) begin : after_edge
        logic       write;
        logic [4:0] address;

        write = ce === 1'b1 && we === 1'b1;
        address = a;
        #0.1;
        if (swapped) begin
            memory.words[swapped_word] = saved_word;
            swapped = 1'b0;
        end
        if (kind == ROW_ALIAS && write)
            alias_rows(address);
        else if (kind != NONE && kind != NO_ACCESS)
            apply_cell_fault();
    end

    // the two rows share one set of cells
    task automatic alias_rows(input logic [4:0] address);
        int offset;
        offset = aggressor_word - victim_word;
        if (address >> 1 == victim_word >> 1)
            memory.words[address + offset] = memory.words[address];
        else if (address >> 1 == aggressor_word >> 1)
            memory.words[address - offset] = memory.words[address];
    endtask

    task automatic apply_cell_fault();
        logic victim, aggressor, transition;

        victim = memory.words[victim_word][victim_bit];
        aggressor = memory.words[aggressor_word][aggressor_bit];
        transition = previous_aggressor === ~trigger && aggressor === trigger;
        case (kind)
            STUCK: victim = value;
            NO_RISE: if (previous_victim === 1'b0 && victim === 1'b1) victim = 1'b0;
            NO_FALL: if (previous_victim === 1'b1 && victim === 1'b0) victim = 1'b1;
            COUPLING_SET: if (transition) victim = value;
            COUPLING_INVERT: if (transition) victim = ~victim;
            COUPLING_STATE: if (aggressor === trigger) victim = value;
            default: ;
        endcase
        memory.words[victim_word][victim_bit] = victim;
        previous_victim = victim;
        previous_aggressor = aggressor;
    endtask

    // Q of the view holds the previous read until the shortest access, and the
    // bits that change are unknown until the longest
    always @(posedge clk) begin : view_latency
        logic [7:0] held, word;

        if (checking_q && ce === 1'b1 && we === 1'b0) begin
            held = q;
            word = memory.words[a];
            #(memory.ACCESS_MIN - 0.05);
            if (q !== held)
                q_errors++;
            #0.1;
            for (int i = 0; i < 8; i++)
                if (held[i] === word[i] ? q[i] !== held[i] : q[i] !== 1'bx)
                    q_errors++;
            #(memory.ACCESS_MAX - memory.ACCESS_MIN);
            if (q !== word)
                q_errors++;
        end
    end

    task automatic reload();
        for (int w = 0; w < 32; w++)
            memory.words[w] = 8'hxx;
        memory.q = 8'hxx;
        read_count = 0;
        swapped = 1'b0;
        previous_victim = 1'bx;
        previous_aggressor = 1'bx;
    endtask

    // One run from reset to a few cycles after done. Commands are taken at the
    // rising edge, where the macro samples them.
    task automatic run(output int mismatches, output int pattern_errors, output logic finished,
                       output logic flagged);
        logic        started;
        int          step, after_done;
        logic [23:0] entry;
        logic        expect_write;
        logic [4:0]  expect_address;
        logic [7:0]  expect_data;
        logic [7:0]  background [0:31];
        logic        stored [0:15][0:15];
        logic        read_seen, previous_known;
        logic [3:0]  element, previous_element;
        logic [7:0]  last_data, previous_data;

        reload();
        mismatches = 0;
        pattern_errors = 0;
        finished = 1'b0;
        flagged = 1'b0;
        started = 1'b0;
        step = 0;
        after_done = 0;
        read_seen = 1'b0;
        previous_known = 1'b0;
        previous_element = 4'hf;
        for (int w = 0; w < 32; w++)
            background[w] = 8'hxx;
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++)
                stored[r][c] = 1'bx;

        @(negedge clk);
        #1.0 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #1.0 rst_n = 1'b1;

        for (int cycle = 0; cycle < steps + 64; cycle++) begin
            @(posedge clk);

            // Q of the last read, held through writes and idle cycles
            if (checking_q && read_seen && q !== last_data)
                q_errors++;

            if (done === 1'b1 && !finished) begin
                finished = 1'b1;
                flagged = fail;
                if (step < steps)
                    report_mismatch(mismatches, step, "done before the end of the sequence");
            end
            if (finished && fail !== flagged)
                report_mismatch(mismatches, step, "fail changed after done");

            if (ce !== 1'b0 && ce !== 1'b1) begin
                report_mismatch(mismatches, step, "ce unknown");
            end else if (ce === 1'b1 && !started) begin
                started = 1'b1;
            end
            if (started && step < steps) begin
                entry = reference[step];
                element = entry[23:20];
                expect_write = entry[16];
                expect_address = entry[12:8];
                expect_data = entry[7:0];
                if (ce !== 1'b1 || we !== expect_write || a !== expect_address
                        || (expect_write && d !== expect_data))
                    report_mismatch(mismatches, step, "command differs from the reference");

                // background of the first element and the checkerboard in array coordinates
                if (element == 0 && ce === 1'b1 && we === 1'b1)
                    background[a] = d;
                if (element == 6 && ce === 1'b1 && we === 1'b1)
                    for (int i = 0; i < 8; i++)
                        stored[a >> 1][2 * i + a[0]] = d[i];

                // every read of an element expects the inverse of the read before it
                if (!expect_write) begin
                    if (element == previous_element && previous_known && expect_data !== ~previous_data)
                        pattern_errors++;
                    previous_data = expect_data;
                    previous_known = 1'b1;
                    previous_element = element;
                    last_data = expect_data;
                    read_seen = 1'b1;
                end
                step++;
            end else if (started && ce === 1'b1) begin
                report_mismatch(mismatches, step, "command after the sequence");
            end

            if (finished && ++after_done > 4)
                break;
        end

        if (!started)
            report_mismatch(mismatches, step, "no command after reset");

        for (int w = 0; w < 32; w += 2)
            if (!checkerboard_only && !((background[w] === 8'h00 || background[w] === 8'hff)
                    && background[w + 1] === ~background[w]))
                pattern_errors++;
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++)
                if (stored[r][c] !== 1'b0 && stored[r][c] !== 1'b1
                        || c > 0 && stored[r][c - 1] === stored[r][c]
                        || c < 15 && stored[r][c + 1] === stored[r][c]
                        || r > 0 && stored[r - 1][c] === stored[r][c]
                        || r < 15 && stored[r + 1][c] === stored[r][c])
                    pattern_errors++;
    endtask

    task automatic report_mismatch(inout int mismatches, input int step, input string what);
        if (flip_read < 0 && mismatches < SHOWN)
            $display("mismatch step %0d ce %b we %b a %h d %h reference %h: %s",
                     step, ce, we, a, d, reference[step], what);
        mismatches++;
    endtask

    // faults, one a line: name kind victim_word victim_bit aggressor_word aggressor_bit trigger value
    task automatic run_faults(input string path, input int mode);
        int    file, code, mismatches, pattern_errors;
        string name;
        int    fields [3];
        logic  finished, flagged;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        forever begin
            code = $fscanf(file, "%s %d %d %d %d %d %d %d\n", name, fields[0], victim_word, victim_bit,
                           aggressor_word, aggressor_bit, fields[1], fields[2]);
            if (code == -1)
                break;
            if (code != 8)
                $fatal(1, "unreadable fault line in %s", path);
            kind = kind_t'(fields[0]);
            trigger = fields[1][0];
            value = fields[2][0];
            run(mismatches, pattern_errors, finished, flagged);
            $display("fault %s mode %0d done %0d fail %0d mismatches %0d", name, mode, finished,
                     flagged === 1'b1, mismatches);
        end
        $fclose(file);
        kind = NONE;
    endtask

    initial begin : main
        string       reference_path, faults_path;
        int          mode, mismatches, pattern_errors, flagged_reads, finished_runs;
        logic        finished, flagged;

        if (!$value$plusargs("reference=%s", reference_path) || !$value$plusargs("faults=%s", faults_path)
                || !$value$plusargs("checkerboard_only=%d", mode))
            $fatal(1, "usage: +reference=FILE +faults=FILE +checkerboard_only=0|1");
        checkerboard_only = mode[0];
        kind = NONE;
        flip_read = -1;
        q_errors = 0;
        checking_q = 1'b0;
        #0.5 rst_n = 1'b0;

        // reference
        for (int i = 0; i < LIMIT; i++)
            reference[i] = 24'hx;
        $readmemh(reference_path, reference);
        steps = 0;
        reads = 0;
        while (steps < LIMIT && !$isunknown(reference[steps])) begin
            if (!reference[steps][16])
                reads++;
            steps++;
        end
        if (steps == 0)
            $fatal(1, "empty reference %s", reference_path);

        // fault-free memory
        checking_q = 1'b1;
        run(mismatches, pattern_errors, finished, flagged);
        checking_q = 1'b0;
        $display("clean mode %0d steps %0d reads %0d mismatches %0d q %0d pattern %0d done %0d fail %0d",
                 mode, steps, reads, mismatches, q_errors, pattern_errors, finished, flagged !== 1'b0);

        run_faults(faults_path, mode);

        // every read is compared before done: one bit of one read flipped a run
        flagged_reads = 0;
        finished_runs = 0;
        for (int k = 0; k < reads; k++) begin
            flip_read = k;
            run(mismatches, pattern_errors, finished, flagged);
            if (finished)
                finished_runs++;
            if (finished && flagged === 1'b1)
                flagged_reads++;
            else
                $display("missed read %0d", k);
        end
        flip_read = -1;
        $display("sweep mode %0d reads %0d flagged %0d done %0d", mode, reads, flagged_reads, finished_runs);

        $display("end mode %0d", mode);
        $finish;
    end

endmodule
