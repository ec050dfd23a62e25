// ============================================================================
// qs_trim.sv    Boost code search after reset
// ============================================================================

`timescale 1ns/1ps

module qs_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rsel,
    input  logic [15:0] rdata,
    output logic        trim_sel,
    output logic        trim_en,
    output logic        trim_we,
    output logic        trim_pat,
    output logic [1:0]  code,
    output logic        trim_done,
    output logic        trim_fail
);

    typedef enum logic [2:0] {
        INIT    = 3'd0,
        WRITE_5 = 3'd1,
        READ_5  = 3'd2,
        WRITE_A = 3'd3,
        READ_A  = 3'd4,
        CHECK   = 3'd5,
        DONE    = 3'd6
    } step_t;

    localparam logic [15:0] WORD_5 = 16'h5555;
    localparam logic [15:0] WORD_A = 16'hAAAA;

    step_t       step;
    logic [1:0]  trial;
    logic        range;
    logic        first_ok;
    logic [1:0]  code_normal;
    logic [1:0]  code_retention;
    logic [1:0]  reset_sync;
    logic [1:0]  range_sync;
    logic        run_n;
    logic        range_now;

    // ------------------------------------------------------------------------
    // Reset and range synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) range_sync <= 2'b00;
        else        range_sync <= {range_sync[0], rsel};

    assign run_n     = reset_sync[1];
    assign range_now = range_sync[1];

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // The state names the access of the next cycle. Read data of the access
    // started at edge n is taken at edge n+1, so a READ_5 result is judged on
    // leaving WRITE_A and a READ_A result on leaving CHECK.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            step           <= INIT;
            trial          <= 2'd0;
            range          <= 1'b0;
            first_ok       <= 1'b0;
            code_normal    <= 2'd3;
            code_retention <= 2'd3;
            trim_done      <= 1'b0;
            trim_fail      <= 1'b0;
        end else begin
            case (step)
                INIT: begin
                    range <= range_now;
                    step  <= WRITE_5;
                end
                WRITE_5: step <= READ_5;
                READ_5:  step <= WRITE_A;
                WRITE_A: begin
                    // an unknown read counts as a miss
                    if (rdata == WORD_5) first_ok <= 1'b1;
                    else                 first_ok <= 1'b0;
                    step <= READ_A;
                end
                READ_A: step <= CHECK;
                CHECK: begin
                    if (first_ok && rdata == WORD_A) begin
                        if (range) code_retention <= (trial == 2'd3) ? 2'd3 : trial + 2'd1;
                        else       code_normal    <= (trial == 2'd3) ? 2'd3 : trial + 2'd1;
                        trim_done <= 1'b1;
                        step      <= DONE;
                    end else if (trial == 2'd3) begin
                        trim_fail <= 1'b1;
                        trim_done <= 1'b1;
                        step      <= DONE;
                    end else begin
                        trial <= trial + 2'd1;
                        step  <= WRITE_5;
                    end
                end
                default: step <= DONE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Trim bus
    // ------------------------------------------------------------------------

    // Launched on the falling edge, so the bus is steady for half a period on
    // each side of the rising edge that closes the input latches.
    // CHECK rewrites the complement at code 3 while the last read is judged,
    // so a failed trial leaves the next one a row that every write must flip.
    // trim_pat high selects WORD_A, which the macro's mux expands.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            trim_sel  <= 1'b1;
            trim_en   <= 1'b0;
            trim_we   <= 1'b0;
            trim_pat  <= 1'b1;
            code      <= 2'd3;
        end else begin
            trim_sel  <= (step != DONE);
            trim_en   <= !(step == CHECK && trial == 2'd3);
            trim_we   <= (step == INIT || step == WRITE_5 || step == WRITE_A || step == CHECK);
            trim_pat  <= (step != WRITE_5 && step != READ_5);
            if (step == DONE)
                code <= range_now ? code_retention : code_normal;
            else if (step == WRITE_5 || step == WRITE_A)
                code <= trial;
            else
                code <= 2'd3;
        end

endmodule
