// ------------------------------------------------------------------------------------------------
// tb_trim_seq.sv: trim_seq around chalbit_model, planted balances checked
// ------------------------------------------------------------------------------------------------
// RTL of trim_seq with the real-number model. Prints one line a case and `failures = N`.

`timescale 1ns / 1ps

module tb_trim_seq;
    import tb_chalbit_pkg::*;

    // ---- pass rule --------------------------------------------------------------------------
    // The trimmed code's |P(one) - 1/2| may exceed the best code's only when the two are
    // neighbours, and by at most four standard deviations of the difference of two counts of
    // 16384 releases. Where the balance lies 1/4 LSB or more from a half code, the code must be
    // exactly the best one.
    localparam int    FINAL_RELEASES = 16384;
    localparam real   SPREAD         = 4.0;
    localparam int    TRIM_RELEASES  = 8 * 1024 + 2 * 16384;
    localparam real   TIMEOUT_NS     = 1000.0 * (TRIM_RELEASES + 100);
    localparam real   RESTART_NS     = 3.0e6;
    localparam int    HOLD_RELEASES  = 5;

    // ---- planted parts ----------------------------------------------------------------------
    // LSB 0.73 nA; the slow corner's sigma_I of 5 LSB and the typical 6.8 LSB. The slow parts
    // carry +0.3 LSB of DNL at 127/128 (-0.1 at 63/64 and 191/192), the typical ones -0.3.
    localparam real LSB         = 0.73e-9;
    localparam real SIGMA_SLOW  = 5.0 * LSB;
    localparam real SIGMA_TYP   = 6.8 * LSB;
    localparam int  BALANCES    = 16;
    real balances [BALANCES] = '{
        -6.0, 0.0, 0.5, 1.0, 42.5, 63.5, 64.0, 100.25,
        127.0, 127.5, 128.0, 150.75, 191.5, 254.5, 255.0, 261.0
    };

    // ---- macro and sequencer ----------------------------------------------------------------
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

    // bit unknown for 10 ns after each fall, as the latch gives it
    always @(negedge model_clk) begin
        bit_in = 1'bx;
        #10 bit_in = model_bit;
    end

    // ---- monitors ---------------------------------------------------------------------------
    int  monitor_failures = 0;
    int  falls = 0;
    time rise_time = 0;
    time edge_time = 0;
    bit  risen = 0;

    always @(posedge model_clk) begin
        if (risen && $time - rise_time != 1000) begin
            monitor_failures++;
            $display("monitor: core_clk period %0t at %0t", $time - rise_time, $time);
        end
        risen     = 1;
        rise_time = $time;
        edge_time = $time;
    end

    always @(negedge model_clk) begin
        if ($time - rise_time != 500) begin
            monitor_failures++;
            $display("monitor: core_clk high for %0t at %0t", $time - rise_time, $time);
        end
        falls++;
        edge_time = $time;
    end

    // The code must be still while core_clk is high and on its edges.
    always @(code) begin
        if (rst_n && (core_clk !== 1'b0 || edge_time == $time)) begin
            monitor_failures++;
            $display("monitor: code changed to %0d with core_clk %b at %0t", code, core_clk, $time);
        end
    end

    // ---- one case ---------------------------------------------------------------------------
    int case_failures = 0;

    task automatic run_case(input int index, input real sigma, input real dnl6, input real dnl7,
                           input real balance, input bit restart_pulse);
        string path;
        int    best;
        real   best_error;
        real   error;
        real   p_best;
        real   p_chosen;
        real   limit;
        real   half_offset;
        int    first_fall;
        int    length;
        logic [7:0] chosen;
        bit    exact;
        bit    ok;
        string why;

        path = $sformatf("logic_case_%0d.txt", index);
        write_part(path, LSB, sigma, dnl6, dnl7, balance);
        model.load(path);
        model.seed = 7919 * index + 1;

        // start held for two clk periods: one trim
        @(negedge clk);
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        first_fall = falls;
        ok  = 1;
        why = "";
        if (done !== 1'b0) begin
            ok  = 0;
            why = {why, " done still high after start;"};
        end

        // a second start in the search must be ignored
        if (restart_pulse) begin
            fork
                begin
                    #(RESTART_NS) start = 1'b1;
                    #100 start = 1'b0;
                end
            join_none
        end

        fork
            wait (done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        length = falls - first_fall;
        chosen = code;

        if (done !== 1'b1) begin
            ok  = 0;
            why = {why, " no done;"};
        end
        if (length < TRIM_RELEASES || length > TRIM_RELEASES + 2) begin
            ok  = 0;
            why = {why, $sformatf(" trim took %0d releases;", length)};
        end

        // the best code and the rule
        best       = 0;
        best_error = 1.0;
        for (int c = 0; c < 256; c++) begin
            error = p_one(LSB, sigma, dnl6, dnl7, balance, c) - 0.5;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best       = c;
            end
        end
        half_offset = balance - $floor(balance) - 0.5;
        if (half_offset < 0.0) half_offset = -half_offset;
        exact = (balance < 0.0) || (balance > 255.0) || (half_offset >= 0.25);

        p_best = p_one(LSB, sigma, dnl6, dnl7, balance, best);
        if ($isunknown(chosen)) begin
            ok  = 0;
            why = {why, " code unknown;"};
            p_chosen = 0.0;
            limit    = 0.0;
        end else begin
            p_chosen = p_one(LSB, sigma, dnl6, dnl7, balance, chosen);
            limit    = SPREAD * $sqrt((p_best * (1.0 - p_best) + p_chosen * (1.0 - p_chosen))
                                      / real'(FINAL_RELEASES));
            error    = p_chosen - 0.5;
            if (error < 0.0) error = -error;
            if (exact && chosen != best) begin
                ok  = 0;
                why = {why, " not the best code;"};
            end
            if (chosen != best && (chosen > best + 1 || chosen + 1 < best)) begin
                ok  = 0;
                why = {why, " not a neighbour of the best code;"};
            end
            if (error - best_error > limit) begin
                ok  = 0;
                why = {why, " farther from half than the count allows;"};
            end
        end

        // code and done held
        for (int k = 0; k < HOLD_RELEASES; k++) begin
            @(negedge model_clk);
            if (code !== chosen || done !== 1'b1) begin
                ok  = 0;
                why = {why, " code or done not held;"};
                break;
            end
        end

        if (!ok) case_failures++;
        $display("trim case %0d: balance %7.2f  sigma/LSB %.1f  dnl127 %+.1f  code %0d  best %0d  |p-1/2| %.4f (best %.4f, allowed %.4f)  %s%s",
                 index, balance, sigma / LSB, dnl7 - dnl6, chosen, best,
                 p_chosen - 0.5 < 0.0 ? 0.5 - p_chosen : p_chosen - 0.5, best_error, limit,
                 ok ? "pass" : "FAIL:", why);
    endtask

    // ---- run --------------------------------------------------------------------------------
    int index;

    initial begin
        write_part("logic_case_reset.txt", LSB, SIGMA_SLOW, -0.1, 0.2, 127.5);
        model.load("logic_case_reset.txt");

        #10 rst_n = 1'b0;
        #200 rst_n = 1'b1;

        index = 0;
        for (int b = 0; b < BALANCES; b++) begin
            run_case(index, SIGMA_SLOW, -0.1, 0.2, balances[b], b == 5);
            index++;
            run_case(index, SIGMA_TYP, 0.1, -0.2, balances[b], 0);
            index++;
        end

        $display("cases = %0d", index);
        $display("case_failures = %0d", case_failures);
        $display("monitor_failures = %0d", monitor_failures);
        $display("failures = %0d", case_failures + monitor_failures);
        $finish;
    end

endmodule
