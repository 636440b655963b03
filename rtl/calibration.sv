// =============================================================================
// calibration.sv    Start-up search and scaling of the ramp code
// =============================================================================
module calibration #(
    parameter int BASE        = 10,   // I0 in units of Iu
    parameter int RATIO_NUM   = 4,    // window ratio K = RATIO_NUM / RATIO_DEN
    parameter int RATIO_DEN   = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,
    input  logic       meta,
    output logic [4:0] code,
    output logic       res_pos,
    output logic       res_neg,
    output logic       cal_done,
    output logic       cal_error
);

    // ---- reset synchroniser -------------------------------------------------
    // Every register moves on the falling edge of clk, so the code and the
    // residue are steady across the rising edge that starts a trial.
    logic [1:0] sync;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    wire running = sync[1];

    // ---- trial sequence -----------------------------------------------------
    // trial 0, 2, .. 8 test the +r search, 1, 3, .. 9 the -r search
    typedef enum logic [1:0] {IDLE, SEARCH, SCALE, FINISHED} state_t;

    state_t     state;
    logic [3:0] trial;
    logic [4:0] search_pos, search_neg;
    logic       no_result;

    wire        negative   = trial[0];
    wire [2:0]  bit_index  = 3'd4 - 3'(trial[3:1]);
    wire [4:0]  trial_bit  = 5'b1 << bit_index;
    wire        tripped    = meta | !done;

    // ---- scaling ------------------------------------------------------------
    // Twice the mean trip current is 2 BASE + pos + neg + 1, in Iu, because
    // each search ends on the last code that did not trip.
    localparam int SUM_WIDTH = 12;

    logic signed [SUM_WIDTH-1:0] twice_trip, scaled_total, scaled_code;

    always_comb begin
        twice_trip   = SUM_WIDTH'(2 * BASE + 1) + SUM_WIDTH'(search_pos) + SUM_WIDTH'(search_neg);
        scaled_total = SUM_WIDTH'((twice_trip * RATIO_DEN + RATIO_NUM) / (2 * RATIO_NUM));
        scaled_code  = scaled_total - SUM_WIDTH'(BASE);
    end

    wire clamped_low  = scaled_code < 0;
    wire clamped_high = scaled_code > 31;

    // ---- registers ----------------------------------------------------------
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trial      <= '0;
            search_pos <= '0;
            search_neg <= '0;
            no_result  <= 1'b0;
            code       <= '0;
            res_pos    <= 1'b0;
            res_neg    <= 1'b0;
            cal_done   <= 1'b0;
            cal_error  <= 1'b0;
        end else begin
            case (state)
                IDLE: if (running) begin
                    state   <= SEARCH;
                    code    <= 5'b10000;
                    res_pos <= 1'b1;
                end

                SEARCH: begin
                    // keep the bit when the trial did not trip
                    if (!negative && !tripped) search_pos <= search_pos | trial_bit;
                    if ( negative && !tripped) search_neg <= search_neg | trial_bit;
                    if (!done) no_result <= 1'b1;

                    if (trial == 4'd9) begin
                        state   <= SCALE;
                        res_pos <= 1'b0;
                        res_neg <= 1'b0;
                    end else begin
                        trial   <= trial + 4'd1;
                        res_pos <= negative;
                        res_neg <= !negative;
                        // next trial runs the other search, one bit lower after a -r trial
                        if (negative) code <= search_pos | (trial_bit >> 1);
                        else          code <= search_neg | trial_bit;
                    end
                end

                SCALE: begin
                    state     <= FINISHED;
                    cal_done  <= 1'b1;
                    code      <= clamped_low ? 5'd0 : clamped_high ? 5'd31 : scaled_code[4:0];
                    cal_error <= no_result || clamped_low || clamped_high
                              || search_pos == 5'd0 || search_pos == 5'd31
                              || search_neg == 5'd0 || search_neg == 5'd31;
                end

                default: ;
            endcase
        end
    end

endmodule
