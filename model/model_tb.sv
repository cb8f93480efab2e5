// ------------------------------------------------------------------------------------------------
// model_tb.sv: trim_seq on chalbit_model, then counted releases
// ------------------------------------------------------------------------------------------------
// Plusargs: +trim=FILE (parameters while trimming), +count0=FILE .. +count3=FILE (parameters of
// each count after the trim), +releases=N, +seed=N. Prints trim_code, flip_code (the highest code
// whose P(one) is below 1/2 under the trim file) and ones_K for each count file; +flip_only
// stops after flip_code.

`timescale 1ns / 1ps

module model_tb;

    localparam int  MAX_TRIM_RELEASES = 50000;
    localparam real CLK_HALF_NS       = 50.0;
    localparam real RELEASE_HALF_NS   = 500.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       core_clk;
    logic [7:0] code;
    logic       done;
    logic       bit_out;

    logic       count_clk = 1'b0;
    logic       counting = 1'b0;
    logic       model_clk;

    int         seed;
    int         releases;
    string      trim_file;
    string      count_file;
    int         ones;
    int         trim_releases;
    int         flip_code;

    assign model_clk = counting ? count_clk : core_clk;

    trim_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .bit_in   (bit_out),
        .core_clk (core_clk),
        .code     (code),
        .done     (done)
    );

    chalbit_model #(.SEED(1)) macro (
        .clk     (model_clk),
        .code    (code),
        .bit_out (bit_out)
    );

    always #(CLK_HALF_NS) clk = ~clk;

    initial begin
        if (!$value$plusargs("trim=%s", trim_file)) $fatal(1, "model_tb: no +trim file");
        if (!$value$plusargs("releases=%d", releases)) releases = 65536;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        macro.seed = seed;
        macro.load(trim_file);

        // flip code under the trim file
        flip_code = -1;
        for (int c = 0; c < 256; c++)
            if (macro.z_tilt(c[7:0]) < 0.0) flip_code = c;
        $display("flip_code = %0d", flip_code);
        if ($test$plusargs("flip_only")) $finish;

        // trim
        repeat (10) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        trim_releases = 0;
        while (!done && trim_releases < MAX_TRIM_RELEASES) begin
            @(posedge core_clk);
            trim_releases++;
        end
        if (!done) $fatal(1, "model_tb: no done within %0d releases", MAX_TRIM_RELEASES);
        $display("trim_code = %0d", code);
        $display("trim_releases = %0d", trim_releases);

        // counts with the trimmed code
        @(negedge core_clk);
        counting = 1'b1;
        for (int k = 0; k < 4; k++) begin
            if (!$value$plusargs($sformatf("count%0d=%%s", k), count_file)) break;
            macro.load(count_file);
            ones = 0;
            repeat (releases) begin
                #(RELEASE_HALF_NS) count_clk = 1'b1;
                #(RELEASE_HALF_NS) count_clk = 1'b0;
                #1 ones += bit_out;
            end
            $display("ones_%0d = %0d", k, ones);
        end
        $finish;
    end

endmodule
