// =============================================================================
// calibration.sv    Start-up search of the ramp code
// =============================================================================
module calibration (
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
    typedef enum logic [1:0] {IDLE, SEARCH, MEAN, FINISHED} state_t;

    state_t     state;
    logic [3:0] trial;
    logic [4:0] search_pos, search_neg;
    logic       no_result;

    wire        negative   = trial[0];
    wire [2:0]  bit_index  = 3'd4 - 3'(trial[3:1]);
    wire [4:0]  trial_bit  = 5'b1 << bit_index;
    wire        tripped    = meta | !done;

    // ---- mean trip code --------------------------------------------------------
    // Each search ends on the last code that did not trip, so the trip codes
    // are search + 1/2 and their mean is (pos + neg + 1) / 2. A tie rounds
    // down, to the longer window. The window ratio is made in the ramp DAC,
    // which divides every current once cal_done is high.
    logic [5:0] trip_sum;

    assign trip_sum = 6'(search_pos) + 6'(search_neg) + 6'd1;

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
                        state   <= MEAN;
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

                MEAN: begin
                    state     <= FINISHED;
                    cal_done  <= 1'b1;
                    code      <= trip_sum[5:1];
                    cal_error <= no_result
                              || search_pos == 5'd0 || search_pos == 5'd31
                              || search_neg == 5'd0 || search_neg == 5'd31;
                end

                default: ;
            endcase
        end
    end

endmodule
