// ============================================================================
// model_access.sv    Access bench read pattern on the model
// ============================================================================

`timescale 1ns/1ps

module model_access;

    // ------------------------------------------------------------------------
    // Pins and clock
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        rsel  = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] din   = 16'h0000;
    logic [15:0] dout;
    logic        trim_done, trim_fail;
    real         period = 10.0;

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

    always #(period / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Read timing
    // ------------------------------------------------------------------------

    // dout settles when it last turns to a known word after the read's edge
    bit          reading = 0;
    logic [3:0]  row;
    real         edge_time;
    real         settle_time;

    always @(dout)
        if (^dout !== 1'bx) settle_time = $realtime;

    always @(posedge clk)
        if (reading) begin
            row         = addr;
            edge_time   = $realtime;
            settle_time = -1.0;
            #(period - 0.05);
            $display("read %0d %h %.4f", row, dout, settle_time - edge_time);
        end

    // pins change a quarter period after the falling edge, as in the decks
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] word);
        @(negedge clk);
        #(period / 4.0);
        we      = write;
        addr    = address;
        din     = word;
        reading = !write;
    endtask

    // ------------------------------------------------------------------------
    // Reset, trim, preset rows, then the pattern of the access bench
    // ------------------------------------------------------------------------

    int cycles;

    initial begin
        if (!$value$plusargs("range=%d", rsel)) begin
            $display("model_access: no +range given");
            $fatal(1);
        end
        period = rsel ? 20.0 : 10.0;
        repeat (2) @(posedge clk);
        #(period / 4.0) rst_n = 1'b1;

        cycles = 0;
        while (!trim_done && cycles < 40) begin
            @(posedge clk);
            cycles = cycles + 1;
        end
        if (!trim_done || trim_fail) begin
            $display("model_access: trim did not pass in 40 cycles (done %b, fail %b)", trim_done, trim_fail);
            $fatal(1);
        end
        $display("trim %0d cycles", cycles);

        access(1'b1, 4'd0,  16'h5555);
        access(1'b1, 4'd5,  16'hAAAA);
        access(1'b1, 4'd10, 16'h5555);
        access(1'b1, 4'd15, 16'hAAAA);

        access(1'b0, 4'd0,  16'h5555);
        access(1'b1, 4'd3,  16'h0F0F);
        access(1'b0, 4'd15, 16'hAAAA);
        access(1'b0, 4'd10, 16'h5555);
        access(1'b0, 4'd5,  16'hAAAA);
        access(1'b0, 4'd0,  16'h5555);
        @(negedge clk);
        reading = 1'b0;
        @(posedge clk);
        #(period);

        $display("model bench complete");
        $finish;
    end

endmodule
