// ------------------------------------------------------------------------------------------------
// tb_reset.sv: trim_seq outputs during and after reset
// ------------------------------------------------------------------------------------------------
// RTL of trim_seq from power-up (every register x). Prints one line a case and
// `unknown_outputs = N`: each of core_clk, code and done that is x or z at any check during reset,
// and again after it, counts once.

`timescale 1ns / 1ps

module tb_reset;

    // ---- cases ------------------------------------------------------------------------------
    // start and bit_in at x, 0 or 1 through reset and after it; two cases with clk stopped in
    // reset, so that only the asynchronous reset can set the outputs; the last case is reset a
    // second time in the middle of a trim.
    localparam int CASES    = 12;
    localparam int MID_TRIM = CASES - 1;
    localparam int AFTER_CLKS = 25;

    logic [CASES-1:0] start_in = {1'b0, 1'b1, 1'bx, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'bx, 1'bx, 1'bx};
    logic [CASES-1:0] bit_drive = {1'b0, 1'b1, 1'bx, 1'b1, 1'b0, 1'bx, 1'b1, 1'b0, 1'bx, 1'b1, 1'b0, 1'bx};
    logic [CASES-1:0] clock_off = {1'b0, 1'b1, 1'b1, 9'b0};
    logic [CASES-1:0] clock_on  = ~clock_off;

    // ---- sequencers -------------------------------------------------------------------------
    logic             clk = 1'b0;
    logic [CASES-1:0] rst_n = 'x;
    logic [CASES-1:0] core_clk;
    logic [CASES-1:0] done;
    logic [7:0]       code [CASES];
    logic [CASES-1:0] bit_in;
    logic             toggle = 1'b0;

    always #50 clk = ~clk;

    // the mid-trim case reads a known, changing bit
    always @(negedge core_clk[MID_TRIM]) toggle = ~toggle;

    for (genvar i = 0; i < CASES; i++) begin : seq
        logic gated_clk;
        assign gated_clk = clock_on[i] ? clk : 1'b0;
        assign bit_in[i] = (i == MID_TRIM) ? toggle : bit_drive[i];

        trim_seq dut (
            .clk     (gated_clk),
            .rst_n   (rst_n[i]),
            .start   (start_in[i]),
            .bit_in  (bit_in[i]),
            .core_clk(core_clk[i]),
            .code    (code[i]),
            .done    (done[i])
        );
    end

    // ---- checks -----------------------------------------------------------------------------
    // unknown[c][0] during reset, unknown[c][1] after it, one bit an output
    logic [2:0] unknown_in   [CASES];
    logic [2:0] unknown_out  [CASES];
    int         wrong_values = 0;

    task automatic check(input int c, input bit in_reset);
        logic [2:0] seen;
        seen = {$isunknown(core_clk[c]), $isunknown(code[c]), $isunknown(done[c])};
        if (in_reset) begin
            unknown_in[c] |= seen;
            if (core_clk[c] !== 1'b0 || code[c] !== 8'd128 || done[c] !== 1'b0) wrong_values++;
        end else begin
            unknown_out[c] |= seen;
        end
    endtask

    task automatic check_all(input bit in_reset);
        for (int c = 0; c < CASES; c++) check(c, in_reset);
    endtask

    task automatic check_after(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            check_all(0);
        end
    endtask

    // ---- run --------------------------------------------------------------------------------
    int    unknown_outputs;
    string how;

    initial begin
        for (int c = 0; c < CASES; c++) begin
            unknown_in[c]  = '0;
            unknown_out[c] = '0;
        end

        // reset from power-up, checked at once and after three clk edges
        #20 rst_n = '0;
        #1 check_all(1);
        #330 check_all(1);

        #169 rst_n = '1;
        clock_on = '1;
        check_after(AFTER_CLKS);

        // a trim started, then reset in its second step
        @(negedge clk);
        start_in[MID_TRIM] = 1'b1;
        @(negedge clk);
        start_in[MID_TRIM] = 1'b0;
        #1500000;
        if (done[MID_TRIM] !== 1'b0 || code[MID_TRIM] === 8'd128)
            $display("mid-trim case: not in its second step before the second reset (code %b)",
                     code[MID_TRIM]);
        #20 rst_n[MID_TRIM] = 1'b0;
        #1 check(MID_TRIM, 1);
        #330 check(MID_TRIM, 1);
        #169 rst_n[MID_TRIM] = 1'b1;
        repeat (AFTER_CLKS) begin
            @(negedge clk);
            check(MID_TRIM, 0);
        end

        unknown_outputs = 0;
        for (int c = 0; c < CASES; c++) begin
            unknown_outputs += $countones(unknown_in[c]) + $countones(unknown_out[c]);
            if (c == MID_TRIM)          how = "clk running, reset again mid-trim";
            else if (clock_off[c])      how = "clk stopped in reset";
            else                        how = "clk running";
            $display("reset case %0d: start %b bit_in %b, %s: unknown core_clk/code/done %b in reset, %b after",
                     c, start_in[c], c == MID_TRIM ? 1'b0 : bit_drive[c], how,
                     unknown_in[c], unknown_out[c]);
        end
        $display("reset_value_errors = %0d", wrong_values);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
