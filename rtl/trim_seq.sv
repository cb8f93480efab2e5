// ------------------------------------------------------------------------------------------------
// trim_seq.sv: production trim sequencer of the Chalbit macro
// ------------------------------------------------------------------------------------------------

module trim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bit_in,
    output logic       core_clk,
    output logic [7:0] code,
    output logic       done
);

    // release timing, in clk periods
    localparam int PERIOD = 10;
    localparam int HIGH   = 5;

    // bit_in is read two clk periods (200 ns) after core_clk falls: the latch's bit is valid
    // within 10 ns of the fall, and a code update on that edge still lands 300 ns before the
    // next release.
    localparam int SAMPLE_DELAY = 2;
    localparam int SAMPLE_PHASE = HIGH - 1 + SAMPLE_DELAY;

    // search lengths
    localparam int SEARCH_RELEASES = 1024;
    localparam int FINAL_RELEASES  = 16384;

    localparam logic [7:0] MID_CODE = 8'd128;

    typedef enum logic [2:0] {
        IDLE,
        ARM,
        SEARCH,
        COUNT_LOW,
        COUNT_HIGH,
        TRIMMED
    } state_t;

    state_t      state;
    logic [3:0]  phase;
    logic        start_q;
    logic [2:0]  step;
    logic [13:0] releases;
    logic [14:0] ones;
    logic [14:0] ones_low;
    logic [7:0]  low_code;

    // release clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= 4'(HIGH);
            core_clk <= 1'b0;
        end else begin
            phase    <= (phase == 4'(PERIOD - 1)) ? 4'd0 : phase + 4'd1;
            core_clk <= (phase == 4'(PERIOD - 1)) || (phase < 4'(HIGH - 1));
        end
    end

    // count and decide
    logic        read_bit;
    logic [14:0] ones_next;
    logic        last_search;
    logic        last_final;
    logic        keep;
    logic [7:0]  step_mask;
    logic [7:0]  kept_code;
    logic [14:0] distance_low;
    logic [14:0] distance_high;

    assign read_bit    = (phase == 4'(SAMPLE_PHASE));
    assign ones_next   = ones + 15'(bit_in);
    assign last_search = (releases == 14'(SEARCH_RELEASES - 1));
    assign last_final  = (releases == 14'(FINAL_RELEASES - 1));

    // A higher code gives more ones, so the trial bit stays while the count is at most half.
    assign keep      = (ones_next <= 15'(SEARCH_RELEASES / 2));
    assign step_mask = 8'd1 << step;
    assign kept_code = keep ? code : (code & ~step_mask);

    assign distance_low  = (ones_low >= 15'(FINAL_RELEASES / 2)) ?
                           ones_low - 15'(FINAL_RELEASES / 2) : 15'(FINAL_RELEASES / 2) - ones_low;
    assign distance_high = (ones_next >= 15'(FINAL_RELEASES / 2)) ?
                           ones_next - 15'(FINAL_RELEASES / 2) : 15'(FINAL_RELEASES / 2) - ones_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            start_q  <= 1'b0;
            step     <= 3'd7;
            releases <= '0;
            ones     <= '0;
            ones_low <= '0;
            low_code <= MID_CODE;
            code     <= MID_CODE;
            done     <= 1'b0;
        end else begin
            start_q <= start;

            case (state)
                IDLE, TRIMMED: begin
                    if (start && !start_q) begin
                        state <= ARM;
                        done  <= 1'b0;
                    end
                end

                // The read on this edge belongs to a release at the old code and is not counted.
                ARM: begin
                    if (read_bit) begin
                        state    <= SEARCH;
                        step     <= 3'd7;
                        code     <= MID_CODE;
                        releases <= '0;
                        ones     <= '0;
                    end
                end

                SEARCH: begin
                    if (read_bit) begin
                        if (last_search) begin
                            releases <= '0;
                            ones     <= '0;
                            if (step == 3'd0) begin
                                state    <= COUNT_LOW;
                                code     <= kept_code;
                                low_code <= kept_code;
                            end else begin
                                step <= step - 3'd1;
                                code <= kept_code | (step_mask >> 1);
                            end
                        end else begin
                            releases <= releases + 14'd1;
                            ones     <= ones_next;
                        end
                    end
                end

                // c + 1 is held at 255
                COUNT_LOW: begin
                    if (read_bit) begin
                        if (last_final) begin
                            state    <= COUNT_HIGH;
                            releases <= '0;
                            ones     <= '0;
                            ones_low <= ones_next;
                            code     <= (code == 8'd255) ? 8'd255 : code + 8'd1;
                        end else begin
                            releases <= releases + 14'd1;
                            ones     <= ones_next;
                        end
                    end
                end

                // a tie keeps c
                COUNT_HIGH: begin
                    if (read_bit) begin
                        if (last_final) begin
                            state    <= TRIMMED;
                            releases <= '0;
                            ones     <= '0;
                            done     <= 1'b1;
                            if (!(distance_high < distance_low)) code <= low_code;
                        end else begin
                            releases <= releases + 14'd1;
                            ones     <= ones_next;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
