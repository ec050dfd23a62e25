// ============================================================================
// qs_macro_model_tb.sv    Self-checking bench of the trim search in the model
// ============================================================================

`timescale 1ns/1ps

module qs_macro_model_tb;

    // ------------------------------------------------------------------------
    // Case
    // ------------------------------------------------------------------------

    string name = "bench";
    int    range_trim;
    int    range_other;
    int    reset_edge;
    int    found;
    int    user_flips;
    int    other_flips;
    real   access_trim;
    real   access_other;
    real   sleep_low;
    real   sleep_high;
    int    stored;
    int    done_edge;

    // ------------------------------------------------------------------------
    // Device and clock
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        rsel  = 1'b0;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] din   = 16'h0000;
    logic        we    = 1'b0;
    logic [15:0] dout;
    logic        trim_done;
    logic        trim_fail;
    real         period = 10.0;
    bit          running = 0;
    bit          stopped = 0;

    qs_macro_model dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .rsel      (rsel),
        .addr      (addr),
        .din       (din),
        .we        (we),
        .dout      (dout),
        .trim_done (trim_done),
        .trim_fail (trim_fail)
    );

    initial begin
        wait (running);
        forever #(period / 2.0) if (!stopped) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    int failures       = 0;
    int reset_unknowns = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s: %s", name, text);
    endtask

    // Icarus 13 gives $isunknown true for some known vectors, so an XOR
    // reduction stands in for it.
    function automatic bit unknown(input logic [31:0] bits);
        return (^bits) === 1'bx;
    endfunction

    function automatic bit differs(input real a, input real b);
        return ((a > b) ? a - b : b - a) > 1e-9;
    endfunction

    function automatic logic [15:0] pattern(input int set, input int word);
        return 16'((word + 1) * 16'h1357) ^ 16'(set * 16'h4A6C);
    endfunction

    // Expected words, unknown where the bench cannot tell the outcome of a
    // write. The case names the flag of the trimmed code and of code 3 in the
    // other range, which holds its reset code.
    logic [15:0] expect_word [16];

    function automatic logic expect_flip(input logic range, input logic [1:0] level);
        if (range === 1'(range_trim) && level === 2'(stored)) return 1'(user_flips);
        if (range === 1'(range_other) && level === 2'd3)      return 1'(other_flips);
        return 1'bx;
    endfunction

    // ------------------------------------------------------------------------
    // Access monitor
    // ------------------------------------------------------------------------

    int          edge_count = 0;
    int          slots      = 0;
    int          slot_edge  [64];
    logic        slot_we    [64];
    logic [15:0] slot_word  [64];
    logic [1:0]  slot_code  [64];
    int          late_trim  = 0;
    int          reads      = 0;
    real         energy     = 0.0;

    logic [15:0] dout_word    = 16'bx;
    real         window_start = -1.0;
    real         window_end   = -1.0;
    bit          dout_wrong   = 0;

    task automatic check_read(input logic [15:0] word, input real access, input int number);
        #(0.1);
        if (dout !== 16'bx)
            fail($sformatf("read %0d: dout %h just after the edge, expected unknown", number, dout));
        #(access - 0.2);
        if (dout !== 16'bx)
            fail($sformatf("read %0d: dout %h 0.1 ns before the access time, expected unknown",
                           number, dout));
        #(0.2);
        if (dout !== word)
            fail($sformatf("read %0d: dout %h 0.1 ns after the access time, expected %h",
                           number, dout, word));
    endtask

    always @(posedge clk) begin : monitor
        logic       range;
        logic [1:0] level;
        logic       flips;
        real        access;

        edge_count++;
        range = rsel;
        level = dut.code;
        if (dut.trim_en === 1'b1 && dut.trim_sel === 1'b1) begin
            if (slots < 64) begin
                slot_edge[slots] = edge_count;
                slot_we[slots]   = dut.trim_we;
                slot_word[slots] = {8{dut.trim_pat, ~dut.trim_pat}};
                slot_code[slots] = level;
            end
            slots++;
            if (trim_done === 1'b1) late_trim++;
            energy += dut.trim_we ? dut.write_pj[range] : dut.read_pj[range];
        end

        if (dut.trim_en === 1'b1 && dut.trim_sel === 1'b0) begin
            if (we) begin
                flips = expect_flip(range, level);
                if (flips === 1'b1)
                    expect_word[addr] = din;
                else if (flips !== 1'b0 && expect_word[addr] !== din)
                    expect_word[addr] = 16'bx;
                energy += dut.write_pj[range];
            end else begin
                if (unknown(expect_word[addr]))
                    fail($sformatf("bench reads word %0d, whose content it does not know", addr));
                access       = (range === 1'(range_trim)) ? access_trim : access_other;
                reads++;
                dout_word    = expect_word[addr];
                window_start = $realtime;
                window_end   = $realtime + access;
                dout_wrong   = 0;
                fork
                    check_read(expect_word[addr], access, reads);
                join_none
                energy += dut.read_pj[range];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Unknown outputs from the first reset on
    // ------------------------------------------------------------------------

    // dout may be unknown only inside a user read's access window. The grid is
    // offset from every event of the cases, which fall on multiples of 0.05 ns,
    // so no sample races an edge.
    bit armed    = 0;
    bit launched = 0;

    always @(negedge rst_n) begin
        dout_word  = 16'h0000;
        window_end = -1.0;
        dout_wrong = 0;
        #(0.1) armed = 1;
    end

    task automatic sample();
        bit in_window;
        if (unknown({dut.trim_sel, dut.trim_en, dut.trim_we, dut.trim_pat, dut.code,
                     trim_done, trim_fail})) begin
            reset_unknowns++;
            if (reset_unknowns <= 5)
                $display("FAIL %s: unknown output at %0.3f ns: %b %b %b %b %b %b %b", name,
                         $realtime, dut.trim_sel, dut.trim_en, dut.trim_we, dut.trim_pat,
                         dut.code, trim_done, trim_fail);
        end

        in_window = $realtime >= window_start && $realtime < window_end;
        if (!in_window && unknown(dout)) begin
            reset_unknowns++;
            if (reset_unknowns <= 5)
                $display("FAIL %s: dout %h unknown outside a read at %0.3f ns", name, dout,
                         $realtime);
        end else if (!in_window && dout !== dout_word && !dout_wrong) begin
            dout_wrong = 1;
            fail($sformatf("dout %h at %0.3f ns, expected %h", dout, $realtime, dout_word));
        end
    endtask

    initial begin
        #(0.0625);
        forever begin
            if (armed) sample();
            #(0.25);
        end
    end

    // the bus may move only while the input latches are open
    always @(dut.trim_sel or dut.trim_en or dut.trim_we or dut.trim_pat or dut.code)
        if (launched && rst_n && clk === 1'b1)
            fail($sformatf("trim bus moved with clk high at %0.2f ns", $realtime));

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    // Pin noise stands for a host that keeps driving the macro during the
    // search, so every bit must be ignored while trim_sel is high.
    bit          noise = 0;
    int unsigned noise_state = 32'd12345;

    always @(clk)
        if (noise) begin
            #(period / 10.0);
            if (noise) begin
                noise_state = noise_state * 1664525 + 1013904223;
                addr = noise_state[27:24];
                we   = noise_state[31] | noise_state[30];
                din  = noise_state[23:8];
            end
        end

    task automatic drive(input logic write, input int address, input logic [15:0] word);
        @(negedge clk);
        #(period / 5.0);
        we   = write;
        addr = 4'(address);
        din  = word;
    endtask

    task automatic set_range(input int range);
        rsel   = 1'(range);
        period = dut.period_ns[range];
    endtask

    // the logic takes three edges to bring the new range's code
    task automatic switch_range(input int range, input int idle_word);
        drive(1'b0, idle_word, 16'h0000);
        set_range(range);
        repeat (4) @(posedge clk);
        #(0.1);
    endtask

    // ------------------------------------------------------------------------
    // Reset and search
    // ------------------------------------------------------------------------

    task automatic released();
        @(negedge clk);
        #(period / 5.0) rst_n = 1'b1;
        edge_count = 0;
        slots      = 0;
        launched   = 1;
    endtask

    task automatic check_reset_state();
        if (dut.trim_sel !== 1'b1 || dut.trim_en !== 1'b0 || dut.code !== 2'd3 ||
            trim_done !== 1'b0 || trim_fail !== 1'b0 || dout !== 16'h0000)
            fail("outputs not in their reset state 0.5 ns after reset");
    endtask

    task automatic reset_pulse();
        @(posedge clk);
        #(period / 5.0) rst_n = 1'b0;
        #(0.5);
        check_reset_state();
        repeat (2) @(posedge clk);
        released();
    endtask

    task automatic expect_slot(inout int n, input int at, input logic write,
                               input logic [15:0] word, input logic [1:0] level);
        if (n < slots && n < 64) begin
            if (slot_edge[n] != at || slot_we[n] !== write ||
                (write && (slot_word[n] !== word || slot_code[n] !== level)))
                fail($sformatf("access %0d: edge %0d we %b word %h code %0d, expected edge %0d we %b word %h code %0d",
                               n, slot_edge[n], slot_we[n], slot_word[n], slot_code[n],
                               at, write, word, level));
        end else
            fail($sformatf("access %0d missing", n));
        n++;
    endtask

    // INIT, then W5 R5 WA RA CHECK for each trial
    task automatic check_slots();
        int last;
        int n;
        last = (found > 3) ? 3 : found;
        n    = 0;
        expect_slot(n, 3, 1'b1, 16'hAAAA, 2'd3);
        for (int t = 0; t <= last; t++) begin
            expect_slot(n, 4 + 5 * t, 1'b1, 16'h5555, 2'(t));
            expect_slot(n, 5 + 5 * t, 1'b0, 16'hxxxx, 2'd0);
            expect_slot(n, 6 + 5 * t, 1'b1, 16'hAAAA, 2'(t));
            expect_slot(n, 7 + 5 * t, 1'b0, 16'hxxxx, 2'd0);
            if (t < 3)
                expect_slot(n, 8 + 5 * t, 1'b1, 16'hAAAA, 2'd3);
        end
        if (slots != n)
            fail($sformatf("%0d trim accesses, expected %0d", slots, n));
    endtask

    // Waits from the release of reset to trim_done, then stops the noise and
    // sets the first user access on the pins.
    task automatic await_trim(input int extra_reset, input logic first_write,
                              input logic [15:0] first_word);
        bit again;
        again = (extra_reset > 0);
        forever begin
            @(posedge clk);
            #(0.1);
            if (again && edge_count == extra_reset) begin
                again = 0;
                reset_pulse();
                continue;
            end
            if (trim_done === 1'b1) break;
            if (trim_fail === 1'b1) fail("trim_fail before trim_done");
            if (edge_count > done_edge + 5) break;
        end
        noise = 0;
        we    = first_write;
        addr  = 4'd0;
        din   = first_word;

        if (edge_count != done_edge)
            fail($sformatf("trim_done at edge %0d, expected %0d", edge_count, done_edge));
        if (trim_fail !== (found > 3))
            fail($sformatf("trim_fail %b, expected %b", trim_fail, found > 3));
        check_slots();

        @(negedge clk);
        #(0.1);
        if (dut.trim_sel !== 1'b0 || dut.trim_en !== 1'b1)
            fail("trim bus still holds the macro after trim_done");
        if (dut.code !== 2'(stored))
            fail($sformatf("code %0d in the trimmed range, expected %0d", dut.code, stored));
    endtask

    // ------------------------------------------------------------------------
    // User accesses
    // ------------------------------------------------------------------------

    task automatic write_words(input int first, input int last, input int set);
        for (int i = first; i <= last; i++)
            drive(1'b1, i, pattern(set, i));
    endtask

    task automatic read_words(input int first, input int last);
        for (int i = first; i <= last; i++)
            drive(1'b0, i, 16'h0000);
    endtask

    task automatic check_memory(input string when);
        for (int i = 0; i < 16; i++)
            if (dut.memory[i] !== expect_word[i])
                fail($sformatf("word %0d holds %h %s, expected %h", i, dut.memory[i], when,
                               expect_word[i]));
    endtask

    task automatic check_range(input int range, input int level);
        if (dut.code !== 2'(level))
            fail($sformatf("code %0d in range %0d, expected %0d", dut.code, range, level));
        if (dut.standby_ua != dut.range_standby_ua[range])
            fail($sformatf("standby_ua %f in range %0d, expected %f", dut.standby_ua, range,
                           dut.range_standby_ua[range]));
    endtask

    // ------------------------------------------------------------------------
    // Sleep
    // ------------------------------------------------------------------------

    // The clock stops after an edge of the given level. The model must fall
    // asleep exactly the case's delay after that edge, and wake at the next.
    task automatic check_sleep(input logic level, input real delay_ns);
        string stop;
        stop = level ? "high" : "low";
        if (level) @(posedge clk);
        else       @(negedge clk);
        stopped = 1;
        #(0.01);
        if (dut.asleep !== 1'b0)
            fail($sformatf("asleep at the last edge before a stop %s", stop));
        #(delay_ns - 0.02);
        if (dut.asleep !== 1'b0)
            fail($sformatf("asleep before %0.1f ns after a stop %s", delay_ns, stop));
        #(0.02);
        if (dut.asleep !== 1'b1)
            fail($sformatf("not asleep %0.1f ns after a stop %s", delay_ns, stop));
        stopped = 0;
        @(clk);
        #(0.01);
        if (dut.asleep !== 1'b0)
            fail($sformatf("still asleep after the edge that ends a stop %s", stop));
    endtask

    // an unknown level or range takes the longest delay
    task automatic check_sleep_worst(input int range, input real expected);
        real got;
        got = (range < 0) ? dut.sleep_delay(1'bx, 1'bx) : dut.sleep_delay(1'bx, 1'(range));
        if (differs(got, expected))
            fail($sformatf("sleep delay %0.1f ns for an unknown level in range %0d, expected %0.1f",
                           got, range, expected));
    endtask

    // ------------------------------------------------------------------------
    // Case run
    // ------------------------------------------------------------------------

    initial begin
        int missing;

        missing = 0;
        if (!$value$plusargs("case=%s", name))                  missing++;
        if (!$value$plusargs("rsel=%d", range_trim))            missing++;
        if (!$value$plusargs("reset_edge=%d", reset_edge))      missing++;
        if (!$value$plusargs("found=%d", found))                missing++;
        if (!$value$plusargs("user=%d", user_flips))            missing++;
        if (!$value$plusargs("other=%d", other_flips))          missing++;
        if (!$value$plusargs("access=%f", access_trim))         missing++;
        if (!$value$plusargs("access_other=%f", access_other))  missing++;
        if (!$value$plusargs("sleep_low=%f", sleep_low))        missing++;
        if (!$value$plusargs("sleep_high=%f", sleep_high))      missing++;
        if (missing > 0)
            $fatal(1, "qs_macro_model_tb: %0d case arguments missing", missing);
        if (user_flips == 0 && other_flips == 0)
            $fatal(1, "qs_macro_model_tb: case %s writes no word in either range", name);

        range_other = 1 - range_trim;
        stored      = (found >= 3) ? 3 : found + 1;
        done_edge   = 3 + 5 * (((found > 3) ? 3 : found) + 1);
        for (int i = 0; i < 16; i++) expect_word[i] = 16'bx;

        wait (dut.loaded);
        if (differs(dut.access_ns[range_trim], access_trim) ||
            differs(dut.access_ns[range_other], access_other))
            fail($sformatf("access times %f and %f read from the parameters, expected %f and %f",
                           dut.access_ns[range_trim], dut.access_ns[range_other],
                           access_trim, access_other));
        set_range(range_trim);
        #(period / 2.0);
        running = 1;

        // power-up search with the pins toggling
        noise = 1;
        reset_pulse();

        // The edge ahead of the first reset found the trim bus unknown, and the
        // model charged it as the largest access, so energy counts from here.
        energy = dut.energy_pj;
        await_trim(reset_edge, 1'b1, pattern(0, 0));
        for (int i = 0; i < 16; i++)
            if (dut.memory[i] !== 16'bx)
                fail($sformatf("word %0d written to %h during the search", i, dut.memory[i]));
        check_range(range_trim, stored);

        // every word known, in the range where a user write flips
        if (user_flips) begin
            write_words(0, 15, 0);
        end else begin
            set_range(range_other);
            repeat (4) @(posedge clk);
            write_words(0, 15, 0);
            switch_range(range_trim, 0);
        end
        read_words(0, 15);

        // writes at the trimmed code, then at the other range's code
        write_words(0, 7, 1);
        read_words(0, 7);
        switch_range(range_other, 8);
        check_range(range_other, 3);
        write_words(8, 15, 2);
        read_words(8, 15);
        switch_range(range_trim, 0);
        check_range(range_trim, stored);
        if (trim_done !== 1'b1 || trim_fail !== (found > 3) || late_trim != 0)
            fail("outputs or trim accesses moved after trim_done");
        check_memory("after the user writes");

        // reset 0.3 ns into a user write, then a second search
        drive(1'b1, 5, pattern(3, 5));
        @(posedge clk);
        #(0.3) rst_n = 1'b0;
        noise = 1;
        #(0.5);
        check_reset_state();
        check_memory("after reset in a write");
        repeat (2) @(posedge clk);
        released();
        await_trim(0, 1'b0, 16'h0000);
        check_memory("after the second search");
        read_words(0, 15);
        repeat (2) @(posedge clk);
        #(0.1);

        // sleep on a clock stopped low, then high, in the trimmed range
        check_sleep(1'b0, sleep_low);
        check_sleep(1'b1, sleep_high);
        check_sleep_worst(range_trim, (sleep_low > sleep_high) ? sleep_low : sleep_high);
        // 700 ns is the longest delay of every case's parameter file
        check_sleep_worst(-1, 700.0);

        if (dut.energy_pj < energy - 1e-6 || dut.energy_pj > energy + 1e-6)
            fail($sformatf("energy_pj %f, expected %f", dut.energy_pj, energy));

        $display("case %s: corner %s, code %0d, %0d user reads, %0.3f pJ", name, dut.corner,
                 stored, reads, dut.energy_pj);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
