// ============================================================================
// qs_trim_tb.sv    Self-checking bench of the trim search
// ============================================================================

`timescale 1ns/1ps

module qs_trim_tb;

    string CASES = "tests/cases/trim_cases.txt";

    // ------------------------------------------------------------------------
    // Device and clock
    // ------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        rsel = 1'b0;
    logic [15:0] rdata;
    logic        trim_sel, trim_en, trim_we, trim_pat, trim_done, trim_fail;
    logic [15:0] trim_din;
    logic [1:0]  code;
    real         period = 10.0;

    qs_trim dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .rsel      (rsel),
        .rdata     (rdata),
        .trim_sel  (trim_sel),
        .trim_en   (trim_en),
        .trim_we   (trim_we),
        .trim_pat  (trim_pat),
        .code      (code),
        .trim_done (trim_done),
        .trim_fail (trim_fail)
    );

    always #(period / 2.0) clk = ~clk;

    // the macro's mux gives odd bits trim_pat and even bits its complement
    assign trim_din = {8{trim_pat, ~trim_pat}};

    // ------------------------------------------------------------------------
    // Trim row stand-in
    // ------------------------------------------------------------------------

    // A write moves a bit only when the code reaches that bit's need in the
    // direction of the write. The read data changes to unknown soon after the
    // edge and settles after the access time, as the macro's read latch does.
    // With +resolve_reads a bit never written reads 0, as a sense amplifier
    // resolves it, which a gate netlist needs to keep unknowns out of its state.
    logic [15:0] row = 16'bx;
    bit          resolve = 0;
    int          rise_need [16];
    int          fall_need [16];
    real         access = 4.0;

    int          slot_edge [64];
    logic        slot_we   [64];
    logic [15:0] slot_word [64];
    logic [1:0]  slot_code [64];
    int          slots = 0;
    int          edge_count = 0;

    function automatic logic [15:0] settled(input logic [15:0] word);
        for (int i = 0; i < 16; i++)
            settled[i] = (word[i] === 1'b1);
    endfunction

    always @(posedge clk) begin
        edge_count = edge_count + 1;
        if (rst_n && trim_sel && trim_en) begin
            if (slots < 64) begin
                slot_edge[slots] = edge_count;
                slot_we[slots]   = trim_we;
                slot_word[slots] = trim_din;
                slot_code[slots] = code;
            end
            slots = slots + 1;
            if (trim_we) begin
                for (int i = 0; i < 16; i++)
                    if (row[i] !== trim_din[i] &&
                        code >= (trim_din[i] ? rise_need[i] : fall_need[i]))
                        row[i] = trim_din[i];
            end else begin
                rdata <= #(1.0) 16'bx;
                rdata <= #(access) (resolve ? settled(row) : row);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    int    failures = 0;
    int    reset_unknowns = 0;
    bit    armed = 0;
    bit    launched = 0;
    string name;

    task automatic fail(input string text);
        failures = failures + 1;
        $display("FAIL %s: %s", name, text);
    endtask

    // every output known from the first reset on
    always @(negedge rst_n) #(0.1) armed = 1;

    always #0.25 if (armed && (^{trim_sel, trim_en, trim_we, trim_pat,
                                 code, trim_done, trim_fail}) === 1'bx) begin
        reset_unknowns = reset_unknowns + 1;
        if (reset_unknowns <= 5 || reset_unknowns % 5000 == 0)
            $display("FAIL %s: unknown output at %0.2f ns: %b %b %b %b %b %b %b", name, $realtime, trim_sel, trim_en, trim_we, trim_pat, code, trim_done, trim_fail);
    end

    // the bus may move only while the input latches are open
    always @(trim_sel or trim_en or trim_we or trim_pat or code)
        if (launched && rst_n && clk === 1'b1)
            fail($sformatf("trim bus moved with clk high at %0.2f ns", $realtime));

    // ------------------------------------------------------------------------
    // One reset and search
    // ------------------------------------------------------------------------

    task automatic reset_pulse();
        @(posedge clk);
        #(period / 5.0) rst_n = 1'b0;
        #(0.5);
        if (trim_sel !== 1'b1 || trim_en !== 1'b0 || code !== 2'd3 ||
            trim_done !== 1'b0 || trim_fail !== 1'b0)
            fail("outputs not in their reset state 0.5 ns after reset");
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(period / 5.0) rst_n = 1'b1;
        edge_count = 0;
        slots = 0;
        launched = 1;
    endtask

    task automatic check_slots(input int found);
        int last;
        int n;
        last = (found > 3) ? 3 : found;
        n = 0;

        // INIT, then W5 R5 WA RA CHECK for each trial
        expect_slot(n, 3, 1'b1, 16'hAAAA, 2'd3);
        for (int t = 0; t <= last; t++) begin
            expect_slot(n, 4 + 5 * t, 1'b1, 16'h5555, t[1:0]);
            expect_slot(n, 5 + 5 * t, 1'b0, 16'hxxxx, 2'd0);
            expect_slot(n, 6 + 5 * t, 1'b1, 16'hAAAA, t[1:0]);
            expect_slot(n, 7 + 5 * t, 1'b0, 16'hxxxx, 2'd0);
            if (t < 3)
                expect_slot(n, 8 + 5 * t, 1'b1, 16'hAAAA, 2'd3);
        end
        if (slots != n)
            fail($sformatf("%0d trim accesses, expected %0d", slots, n));
    endtask

    task automatic expect_slot(inout int n, input int at, input logic we,
                               input logic [15:0] word, input logic [1:0] level);
        if (n < slots && n < 64) begin
            if (slot_edge[n] != at || slot_we[n] !== we ||
                (we && (slot_word[n] !== word || slot_code[n] !== level)))
                fail($sformatf("access %0d: edge %0d we %b word %h code %0d, expected edge %0d we %b word %h code %0d",
                               n, slot_edge[n], slot_we[n], slot_word[n], slot_code[n],
                               at, we, word, level));
        end else
            fail($sformatf("access %0d missing", n));
        n = n + 1;
    endtask

    task automatic run_case(input int range, input real clock, input real delay,
                            input int xstart, input int reset_edge,
                            input string rise, input string fall, input int found);
        int   stored;
        int   done_edge;
        int   limit;
        bit   again;
        stored    = (found > 3) ? 3 : ((found == 3) ? 3 : found + 1);
        done_edge = 3 + 5 * (((found > 3) ? 3 : found) + 1);
        limit     = done_edge + 5;
        again     = (reset_edge > 0);

        for (int i = 0; i < 16; i++) begin
            rise_need[i] = rise[15 - i] - "0";
            fall_need[i] = fall[15 - i] - "0";
        end
        access = delay;
        launched = 0;

        // period and range change only inside reset
        @(posedge clk);
        #(period / 5.0) rst_n = 1'b0;
        period = clock;
        rsel = range[0];
        if (xstart) begin
            row = 16'bx;
            rdata = 16'bx;
        end
        reset_pulse();

        forever begin
            @(posedge clk);
            #(0.1);
            if (again && edge_count == reset_edge) begin
                again = 0;
                reset_pulse();
                continue;
            end
            if (trim_done) break;
            if (trim_fail) fail("trim_fail before trim_done");
            if (edge_count > limit) break;
        end

        if (edge_count != done_edge)
            fail($sformatf("trim_done at edge %0d, expected %0d", edge_count, done_edge));
        if (trim_fail !== (found > 3))
            fail($sformatf("trim_fail %b, expected %b", trim_fail, found > 3));
        check_slots(found);

        // user cycles, then the other range reads back its reset code
        repeat (2) @(posedge clk);
        #(0.1);
        if (trim_sel !== 1'b0 || trim_en !== 1'b1)
            fail("trim bus still holds the macro after trim_done");
        if (code !== stored[1:0])
            fail($sformatf("code %0d in the trimmed range, expected %0d", code, stored));
        rsel = ~rsel;
        repeat (4) @(posedge clk);
        #(0.1);
        if (code !== 2'd3)
            fail($sformatf("code %0d in the untrimmed range, expected 3", code));
        rsel = ~rsel;
        repeat (4) @(posedge clk);
        #(0.1);
        if (code !== stored[1:0])
            fail($sformatf("code %0d after range returned, expected %0d", code, stored));
        if (trim_done !== 1'b1 || trim_fail !== (found > 3) || slots != check_count(found))
            fail("outputs or trim accesses moved after trim_done");
    endtask

    function automatic int check_count(input int found);
        int last;
        last = (found > 3) ? 3 : found;
        return 1 + 5 * (last + 1) - ((last == 3) ? 1 : 0);
    endfunction

    // ------------------------------------------------------------------------
    // Case list
    // ------------------------------------------------------------------------

    initial begin
        int    file;
        int    count;
        int    cases;
        int    range, xstart, reset_edge, found;
        real   clock, delay;
        string line, rise, fall;

        if ($value$plusargs("cases=%s", CASES)) ;
        resolve = $test$plusargs("resolve_reads");
        file = $fopen(CASES, "r");
        if (file == 0) begin
            $display("FAIL bench: cannot read %s", CASES);
            $finish;
        end

        cases = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            count = $sscanf(line, "%s %d %f %f %d %d %s %s %d", name, range, clock, delay,
                            xstart, reset_edge, rise, fall, found);
            if (count != 9 || rise.len() != 16 || fall.len() != 16) begin
                name = "bench";
                fail($sformatf("garbled case line: %s", line));
                continue;
            end
            run_case(range, clock, delay, xstart, reset_edge, rise, fall, found);
            cases = cases + 1;
        end
        $fclose(file);

        if (cases == 0) begin
            name = "bench";
            fail("no cases run");
        end
        $display("cases run: %0d", cases);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
