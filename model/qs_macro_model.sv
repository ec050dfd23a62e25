// ============================================================================
// qs_macro_model.sv    Real-number model of the macro
// ============================================================================

`timescale 1ns/1ps

module qs_macro_model #(parameter string PARAMS = "") (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rsel,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        we,
    output logic [15:0] dout,
    output logic        trim_done,
    output logic        trim_fail
);

    // ------------------------------------------------------------------------
    // Parameters from the block runs
    // ------------------------------------------------------------------------

    // key               table                  unit
    // corner            corner                 word
    // supply_v_r        supply_v[r]            V
    // period_ns_r       period_ns[r]           ns
    // access_ns_r       access_ns[r]           ns
    // bitline_mv_r_c    bitline_mv[r][c]       mV
    // trim_write_r_c    trim_write[r][c]       0 or 1
    // user_write_r_c    user_write[r][c]       0 or 1
    // standby_ua_r      range_standby_ua[r]    uA
    // read_pj_r         read_pj[r]             pJ
    // write_pj_r        write_pj[r]            pJ
    // sleep_low_ns_r    sleep_low_ns[r]        ns
    // sleep_high_ns_r   sleep_high_ns[r]       ns

    string corner;
    real   supply_v         [2];
    real   period_ns        [2];
    real   access_ns        [2];
    real   bitline_mv       [2][4];
    bit    trim_write       [2][4];
    bit    user_write       [2][4];
    real   range_standby_ua [2];
    real   read_pj          [2];
    real   write_pj         [2];
    real   sleep_low_ns     [2];
    real   sleep_high_ns    [2];
    bit    loaded = 1'b0;

    // power figures and the boost depth of the latest write
    real   energy_pj      = 0.0;
    real   standby_ua     = 0.0;
    real   bitline_min_mv = 0.0;

    // ------------------------------------------------------------------------
    // Trim logic
    // ------------------------------------------------------------------------

    logic        trim_sel;
    logic        trim_en;
    logic        trim_we;
    logic        trim_pat;
    logic [1:0]  code;
    logic [15:0] trim_word;
    logic [15:0] read_data = 16'bx;

    qs_trim trim (
        .clk       (clk),
        .rst_n     (rst_n),
        .rsel      (rsel),
        .rdata     (read_data),
        .trim_sel  (trim_sel),
        .trim_en   (trim_en),
        .trim_we   (trim_we),
        .trim_pat  (trim_pat),
        .code      (code),
        .trim_done (trim_done),
        .trim_fail (trim_fail)
    );

    assign trim_word = {8{trim_pat, ~trim_pat}};

    // ------------------------------------------------------------------------
    // Array
    // ------------------------------------------------------------------------

    localparam int TRIM_ROW = 16;

    logic [15:0] memory [0:TRIM_ROW];

    // With +qs_resolve_reads an unknown bit reads as 0, as a sense amplifier
    // resolves a cell that was never written. Gate netlists need it, because
    // their cells carry an unknown read into the search state.
    bit resolve_reads = 1'b0;
    initial resolve_reads = $test$plusargs("qs_resolve_reads");

    function automatic logic [15:0] sensed(input logic [15:0] word);
        if (!resolve_reads) return word;
        for (int i = 0; i < 16; i++)
            sensed[i] = (word[i] === 1'b1);
    endfunction

    // Icarus 13 gives $isunknown true for some known vectors, so an XOR
    // reduction stands in for it.
    function automatic bit unknown(input logic [31:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // bits that a write of unknown outcome may have moved become unknown
    function automatic logic [15:0] written(input logic [15:0] old_word,
                                            input logic [15:0] new_word,
                                            input logic        flips);
        if (flips === 1'b1) return new_word;
        if (flips === 1'b0) return old_word;
        for (int i = 0; i < 16; i++)
            written[i] = (old_word[i] === new_word[i]) ? old_word[i] : 1'bx;
    endfunction

    function automatic logic table_flag(input bit trim_access, input logic range,
                                        input logic [1:0] level);
        if (unknown({range, level})) return 1'bx;
        return trim_access ? trim_write[range][level] : user_write[range][level];
    endfunction

    // the larger figure stands for an access of unknown range or direction
    function automatic real access_pj(input logic write, input logic range);
        real worst;
        worst = 0.0;
        for (int r = 0; r < 2; r++)
            if (range === 1'(r) || unknown(range)) begin
                if (write !== 1'b0 && write_pj[r] > worst) worst = write_pj[r];
                if (write !== 1'b1 && read_pj[r] > worst)  worst = read_pj[r];
            end
        return worst;
    endfunction

    function automatic real access_time(input logic range);
        if (range === 1'b0 || range === 1'b1) return access_ns[range];
        return (access_ns[0] > access_ns[1]) ? access_ns[0] : access_ns[1];
    endfunction

    // ------------------------------------------------------------------------
    // Read data and output latch
    // ------------------------------------------------------------------------

    // Every read and every reset takes a new number, so data that arrives
    // after a later read or a reset is dropped.
    int read_count = 0;
    int dout_count = 0;

    task automatic deliver(input logic [15:0] word, input real wait_ns,
                           input int read_number, input int dout_number);
        #(wait_ns);
        if (read_number == read_count) read_data = word;
        if (dout_number == dout_count) dout = word;
    endtask

    always @(rst_n)
        if (rst_n === 1'b0) begin
            dout_count++;
            dout = 16'h0000;
        end

    always @(rsel or loaded)
        if (rsel === 1'b0 || rsel === 1'b1) standby_ua = range_standby_ua[rsel];
        else standby_ua = (range_standby_ua[0] > range_standby_ua[1]) ?
                          range_standby_ua[0] : range_standby_ua[1];

    // ------------------------------------------------------------------------
    // Sleep on a stopped clock
    // ------------------------------------------------------------------------

    // Every clock edge wakes the macro and restarts the detector, whose delay
    // depends on the level that the clock stopped at. An unknown level or
    // range takes the longest delay. standby_ua is the current in sleep.
    logic asleep     = 1'b0;
    int   edge_count = 0;

    function automatic real sleep_delay(input logic level, input logic range);
        real longest;
        longest = 0.0;
        for (int r = 0; r < 2; r++)
            if (range === 1'(r) || unknown(range)) begin
                if (level !== 1'b1 && sleep_low_ns[r] > longest)  longest = sleep_low_ns[r];
                if (level !== 1'b0 && sleep_high_ns[r] > longest) longest = sleep_high_ns[r];
            end
        return longest;
    endfunction

    task automatic doze(input int edge_number, input real wait_ns);
        #(wait_ns);
        if (edge_number == edge_count) asleep = 1'b1;
    endtask

    always @(clk or posedge loaded)
        if (loaded) begin
            edge_count++;
            asleep = 1'b0;
            fork
                doze(edge_count, sleep_delay(clk, rsel));
            join_none
        end

    // ------------------------------------------------------------------------
    // One access at each rising edge
    // ------------------------------------------------------------------------

    always @(posedge clk) begin : access
        logic        range;
        logic        write;
        logic [3:0]  row;
        logic        flips;
        logic [15:0] data;
        int          user_number;

        range = rsel;
        if (trim_en !== 1'b0) begin
            write = trim_sel ? trim_we : we;
            row   = addr;
            flips = table_flag(trim_sel === 1'b1, range, code);
            if (unknown({trim_en, trim_sel, write})) flips = 1'bx;

            // write
            if (write !== 1'b0) begin
                if (trim_sel !== 1'b0)
                    memory[TRIM_ROW] = written(memory[TRIM_ROW], trim_word,
                                               (trim_sel === 1'b1) ? flips : 1'bx);
                if (trim_sel !== 1'b1)
                    for (int i = 0; i < TRIM_ROW; i++)
                        if (row === 4'(i) || unknown(row))
                            memory[i] = written(memory[i], din,
                                                (row === 4'(i)) ? flips : 1'bx);
                if (!unknown({range, code}))
                    bitline_min_mv = bitline_mv[range][code];
            end

            // read
            if (write !== 1'b1) begin
                if (trim_sel === 1'b1)   data = memory[TRIM_ROW];
                else if (!unknown(row))  data = memory[row];
                else                     data = 16'bx;
                if (unknown({trim_en, trim_sel, write})) data = 16'bx;

                // Nonblocking, so the logic still takes the old read data at
                // this edge, as the macro's read latch holds it past the edge.
                read_count++;
                read_data <= 16'bx;
                user_number = -1;
                if (trim_sel !== 1'b1) begin
                    dout_count++;
                    user_number = dout_count;
                    dout <= 16'bx;
                end
                fork
                    deliver(sensed(data), access_time(range), read_count, user_number);
                join_none
            end

            energy_pj += access_pj(write, range);
        end
    end

    // ------------------------------------------------------------------------
    // Parameter file reader
    // ------------------------------------------------------------------------

    localparam int KEYS = 41;

    string path;
    string key_name [KEYS];
    string key_text [KEYS];
    bit    key_seen [KEYS];

    function automatic bit is_digit(input byte symbol);
        return symbol >= "0" && symbol <= "9";
    endfunction

    // decimal with optional sign, fraction and exponent
    function automatic bit is_number(input string text);
        int  i;
        bit  digits;
        i      = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits = 1; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits = 1; end
        end
        if (!digits) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            if (i >= text.len() || !is_digit(text[i])) return 0;
            while (i < text.len() && is_digit(text[i])) i++;
        end
        return i == text.len();
    endfunction

    function automatic int key_index(input string name);
        for (int k = 0; k < KEYS; k++)
            if (key_name[k] == name) return k;
        return -1;
    endfunction

    task automatic list_keys();
        int k;
        k = 0;
        key_name[k++] = "corner";
        for (int r = 0; r < 2; r++) begin
            key_name[k++] = $sformatf("supply_v_%0d", r);
            key_name[k++] = $sformatf("period_ns_%0d", r);
            key_name[k++] = $sformatf("access_ns_%0d", r);
            key_name[k++] = $sformatf("standby_ua_%0d", r);
            key_name[k++] = $sformatf("read_pj_%0d", r);
            key_name[k++] = $sformatf("write_pj_%0d", r);
            key_name[k++] = $sformatf("sleep_low_ns_%0d", r);
            key_name[k++] = $sformatf("sleep_high_ns_%0d", r);
            for (int c = 0; c < 4; c++) begin
                key_name[k++] = $sformatf("bitline_mv_%0d_%0d", r, c);
                key_name[k++] = $sformatf("trim_write_%0d_%0d", r, c);
                key_name[k++] = $sformatf("user_write_%0d_%0d", r, c);
            end
        end
    endtask

    task automatic read_file();
        int    file;
        int    line_number;
        int    count;
        int    k;
        string line, name, text, extra;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "qs_macro_model: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name[0] == "#") continue;
            if (count != 2)
                $fatal(1, "qs_macro_model: %s line %0d is not a 'name value' pair: %s",
                       path, line_number, line);
            k = key_index(name);
            if (k < 0)
                $fatal(1, "qs_macro_model: %s line %0d has unknown key '%s'",
                       path, line_number, name);
            if (key_seen[k])
                $fatal(1, "qs_macro_model: %s line %0d gives key '%s' a second time",
                       path, line_number, name);
            key_seen[k] = 1;
            key_text[k] = text;
        end
        $fclose(file);

        for (k = 0; k < KEYS; k++)
            if (!key_seen[k])
                $fatal(1, "qs_macro_model: %s has no key '%s'", path, key_name[k]);
    endtask

    function automatic real number(input string name);
        string text;
        text = key_text[key_index(name)];
        if (!is_number(text))
            $fatal(1, "qs_macro_model: %s key '%s' has value '%s', which is not a number",
                   path, name, text);
        return text.atoreal();
    endfunction

    function automatic real delay(input string name);
        real value;
        value = number(name);
        if (value <= 0.0)
            $fatal(1, "qs_macro_model: %s key '%s' must be above 0, not %s",
                   path, name, key_text[key_index(name)]);
        return value;
    endfunction

    function automatic bit flag(input string name);
        string text;
        text = key_text[key_index(name)];
        if (text != "0" && text != "1")
            $fatal(1, "qs_macro_model: %s key '%s' has value '%s', which is not 0 or 1",
                   path, name, text);
        return text == "1";
    endfunction

    initial begin
        path = PARAMS;
        if (path == "" && !$value$plusargs("qs_params=%s", path))
            $fatal(1, "qs_macro_model: no parameter file, set PARAMS or +qs_params=PATH");

        list_keys();
        read_file();

        corner = key_text[key_index("corner")];
        for (int r = 0; r < 2; r++) begin
            supply_v[r]         = number($sformatf("supply_v_%0d", r));
            period_ns[r]        = delay($sformatf("period_ns_%0d", r));
            access_ns[r]        = delay($sformatf("access_ns_%0d", r));
            range_standby_ua[r] = number($sformatf("standby_ua_%0d", r));
            read_pj[r]          = number($sformatf("read_pj_%0d", r));
            write_pj[r]         = number($sformatf("write_pj_%0d", r));
            sleep_low_ns[r]     = delay($sformatf("sleep_low_ns_%0d", r));
            sleep_high_ns[r]    = delay($sformatf("sleep_high_ns_%0d", r));
            for (int c = 0; c < 4; c++) begin
                bitline_mv[r][c] = number($sformatf("bitline_mv_%0d_%0d", r, c));
                trim_write[r][c] = flag($sformatf("trim_write_%0d_%0d", r, c));
                user_write[r][c] = flag($sformatf("user_write_%0d_%0d", r, c));
            end
        end
        loaded = 1'b1;
    end

endmodule
