// ------------------------------------------------------------------------------------------------
// tb_sar_residual.sv: trimmed ones fraction across one LSB of balance
// ------------------------------------------------------------------------------------------------
// RTL of trim_seq; each release's bit is drawn in this bench with the model's exact P(one) at the
// code, Phi(z_tilt(code)) of chalbit_model, and each trim is judged on that P(one) at the chosen
// code. Prints one line a balance step, then trims, outside and not_best.
// Plusargs: +first=J +last=J (balance steps, default 0 and 19), +seeds=N (a multiple of ten,
// default 100).

`timescale 1ns / 1ps

module tb_sar_residual;
    import tb_chalbit_pkg::*;

    // slow corner: LSB = sigma_I / 5, an ideal DAC, balances 100.00 to 100.95 in 0.05 LSB steps
    localparam real LSB      = 0.73e-9;
    localparam real SIGMA    = 5.0 * LSB;
    localparam real BASE     = 100.0;
    localparam real STEP     = 0.05;
    localparam real LOW_PCT  = 45.0;
    localparam real HIGH_PCT = 55.0;

    // Ten sequencers share one clk, which Icarus then toggles once for all of them.
    localparam int LANES = 10;

    logic             clk = 1'b0;
    logic             rst_n = 1'b1;
    logic             start = 1'b0;
    logic [LANES-1:0] core_clk;
    logic [LANES-1:0] done;
    logic [7:0]       code [LANES];
    int               round_seed;

    always #50 clk = ~clk;

    // The model is loaded for its P(one) only and is never released.
    logic model_bit;
    chalbit_model model (
        .clk    (1'b0),
        .code   (8'd0),
        .bit_out(model_bit)
    );

    real p_table [256];

    for (genvar i = 0; i < LANES; i++) begin : lane
        logic   bit_in = 1'b0;
        integer seed;

        trim_seq dut (
            .clk     (clk),
            .rst_n   (rst_n),
            .start   (start),
            .bit_in  (bit_in),
            .core_clk(core_clk[i]),
            .code    (code[i]),
            .done    (done[i])
        );

        always @(posedge start) seed = round_seed + i;

        // one Bernoulli draw a release
        always @(negedge core_clk[i]) begin
            if (rst_n === 1'b1)
                bit_in <= ((real'($random(seed)) + 2147483648.5) / 4294967296.0) < p_table[code[i]];
        end
    end

    // ---- run --------------------------------------------------------------------------------
    int    first;
    int    last;
    int    seeds;
    int    trims = 0;
    int    outside = 0;
    int    not_best = 0;
    int    step_outside;
    int    step_not_best;
    int    best;
    real   balance;
    real   worst;
    real   error;
    real   percent;
    string path;

    initial begin
        if (!$value$plusargs("first=%d", first)) first = 0;
        if (!$value$plusargs("last=%d", last)) last = 19;
        if (!$value$plusargs("seeds=%d", seeds)) seeds = 100;
        if (seeds % LANES != 0) $fatal(1, "seeds must be a multiple of %0d", LANES);

        #10 rst_n = 1'b0;
        #200 rst_n = 1'b1;

        for (int j = first; j <= last; j++) begin
            balance = BASE + STEP * j;
            path = $sformatf("sar_residual_%0d.txt", j);
            write_part(path, LSB, SIGMA, 0.0, 0.0, balance);
            model.load(path);
            best = 0;
            for (int c = 0; c < 256; c++) begin
                p_table[c] = phi(model.z_tilt(c));
                if ((p_table[c] - 0.5) ** 2 < (p_table[best] - 0.5) ** 2) best = c;
            end

            step_outside  = 0;
            step_not_best = 0;
            worst         = 0.0;
            for (int s = 0; s < seeds; s += LANES) begin
                round_seed = 1000 * j + s + 1;
                @(negedge clk);
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                wait (done === '0);
                wait (done === '1);

                for (int i = 0; i < LANES; i++) begin
                    percent = 100.0 * p_table[code[i]];
                    error   = percent > 50.0 ? percent - 50.0 : 50.0 - percent;
                    if (error > worst) worst = error;
                    if (percent < LOW_PCT || percent > HIGH_PCT) step_outside++;
                    if (code[i] != best) step_not_best++;
                    trims++;
                end
            end
            outside  += step_outside;
            not_best += step_not_best;
            $display("sar step %0d: balance %.2f, best code %0d at %.2f %%: %0d of %0d outside 45-55 %%, %0d not at the best code, worst %.2f %% from half",
                     j, balance, best, 100.0 * p_table[best], step_outside, seeds, step_not_best,
                     worst);
        end

        $display("trims = %0d", trims);
        $display("outside = %0d", outside);
        $display("not_best = %0d", not_best);
        $finish;
    end

endmodule
