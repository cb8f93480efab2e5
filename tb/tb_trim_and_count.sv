// ------------------------------------------------------------------------------------------------
// tb_trim_and_count.sv: one trim, then a count at the trimmed code
// ------------------------------------------------------------------------------------------------
// RTL of trim_seq with the real-number model: trims on the parameter file +trim=FILE, loads
// +count=FILE (default: the same file) and counts +releases=N releases (default 65536) on
// trim_seq's own core_clk. +seed=N seeds the model (default 1). Prints trim_code, ones, releases
// and ones_pct.

`timescale 1ns / 1ps

module tb_trim_and_count;

    localparam int  TRIM_RELEASES = 8 * 1024 + 2 * 16384;
    localparam real TIMEOUT_NS    = 1000.0 * (TRIM_RELEASES + 100);

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       bit_in;
    logic       core_clk;
    logic [7:0] code;
    logic       done;
    logic       model_clk = 1'b0;
    logic       model_bit;

    always #50 clk = ~clk;

    trim_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .bit_in  (bit_in),
        .core_clk(core_clk),
        .code    (code),
        .done    (done)
    );

    // The model sees real releases only, not core_clk leaving x at reset.
    always @(core_clk) model_clk = (core_clk === 1'b1);

    chalbit_model model (
        .clk    (model_clk),
        .code   (code),
        .bit_out(model_bit)
    );

    always @(negedge model_clk) begin
        bit_in = 1'bx;
        #10 bit_in = model_bit;
    end

    // ---- count ------------------------------------------------------------------------------
    bit counting = 0;
    int releases = 0;
    int ones = 0;
    int wanted;

    always @(negedge model_clk) begin
        if (counting) begin
            #20;
            ones += (bit_in === 1'b1);
            releases++;
        end
    end

    // ---- run --------------------------------------------------------------------------------
    string trim_path;
    string count_path;
    int    seed;

    initial begin
        if (!$value$plusargs("trim=%s", trim_path)) $fatal(1, "no +trim=FILE");
        if (!$value$plusargs("count=%s", count_path)) count_path = trim_path;
        if (!$value$plusargs("releases=%d", wanted)) wanted = 65536;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (wanted <= 0) $fatal(1, "+releases must be positive");

        model.load(trim_path);
        model.seed = seed;
        #10 rst_n = 1'b0;
        #200 rst_n = 1'b1;

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        fork
            wait (done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        if (done !== 1'b1 || $isunknown(code)) $fatal(1, "the trim did not end");
        $display("trim_code = %0d", code);

        // The count starts with the next whole release.
        model.load(count_path);
        @(posedge model_clk);
        counting = 1;
        wait (releases == wanted);
        counting = 0;
        if (done !== 1'b1) $fatal(1, "done fell during the count");

        $display("ones = %0d", ones);
        $display("releases = %0d", releases);
        $display("ones_pct = %.3f", 100.0 * ones / releases);
        $finish;
    end

endmodule
