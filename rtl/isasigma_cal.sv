// ============================================================================
// isasigma_cal.sv : offset DAC code search on the bitstream
// ============================================================================

module isasigma_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       bs,
    input  logic [5:0] code_in,
    input  logic       load,
    output logic [5:0] code,
    output logic       done,
    output logic       ok,
    output logic       hold
);

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------

    localparam logic [11:0] HOLD_LAST   = 12'd7;
    localparam logic [11:0] WAIT_LAST   = 12'd63;
    localparam logic [11:0] STEP_LAST   = 12'd1023;
    localparam logic [11:0] FINAL_LAST  = 12'd4095;
    localparam logic [10:0] STEP_MID    = 11'd512;
    localparam logic [12:0] FINAL_MID   = 13'd2048;
    localparam logic [12:0] OK_BAND     = 13'd23;
    localparam logic [12:0] FINAL_LOW   = FINAL_MID - OK_BAND;
    localparam logic [12:0] FINAL_HIGH  = FINAL_MID + OK_BAND;
    localparam logic [5:0]  CODE_RESET  = 6'd32;
    localparam logic [5:0]  FIRST_TRIAL = 6'd32;      // bit 5 on an empty base

    typedef enum logic [1:0] {IDLE, HOLD, WAIT, COUNT} phase_t;
    typedef enum logic [2:0] {SEARCH, NEIGHBOUR, FINAL, APPLY, LOAD} stage_t;

    // ------------------------------------------------------------------------
    // Reset and command synchronisers
    // ------------------------------------------------------------------------

    // rst_n clears the synchroniser at once, so hold rises without a clock.
    // The release reaches the state two edges later, at one edge for all.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Bit 2 of each is the level at the previous edge, for the edge detector.
    logic [2:0] cal_sync;
    logic [2:0] load_sync;
    logic       cal_rise;
    logic       load_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_sync  <= 3'b000;
            load_sync <= 3'b000;
        end else begin
            cal_sync  <= {cal_sync[1:0], cal};
            load_sync <= {load_sync[1:0], load};
        end
    end

    assign cal_rise  = cal_sync[1] && !cal_sync[2];
    assign load_rise = load_sync[1] && !load_sync[2];

    // code_in is taken one edge before the load acts. By then load has been
    // high for over a clock, so code_in has settled and this flop is clean.
    logic [5:0] code_sample;

    always_ff @(posedge clk)
        code_sample <= code_in;

    // ------------------------------------------------------------------------
    // Window result
    // ------------------------------------------------------------------------

    phase_t      phase;
    stage_t      stage;
    logic [11:0] timer;
    logic [12:0] ones;
    logic [2:0]  bit_index;
    logic [5:0]  base;
    logic [10:0] held_count;
    logic        held_upper;

    // The last bit of a window is added here, so the next code is applied at
    // the same edge and the windows follow each other without a gap.
    logic [12:0] total;
    logic [10:0] step_count;
    logic        trial_kept;
    logic [5:0]  kept_base;
    logic [5:0]  next_trial;
    logic [10:0] distance_new;
    logic [10:0] distance_held;
    logic [5:0]  nearer;
    logic        final_ok;

    assign total      = ones + {12'd0, bs};
    assign step_count = total[10:0];
    assign trial_kept = step_count > STEP_MID;
    assign kept_base  = trial_kept ? code : base;
    assign next_trial = kept_base | (6'd1 << (bit_index - 3'd1));

    assign distance_new  = step_count >= STEP_MID ? step_count - STEP_MID : STEP_MID - step_count;
    assign distance_held = held_count >= STEP_MID ? held_count - STEP_MID : STEP_MID - held_count;

    // On a tie the lower code is kept.
    always_comb begin
        if (held_upper)
            nearer = distance_new <= distance_held ? base : base + 6'd1;
        else
            nearer = distance_held <= distance_new ? base : base + 6'd1;
    end

    assign final_ok = total >= FINAL_LOW && total <= FINAL_HIGH;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code       <= CODE_RESET;
            done       <= 1'b0;
            ok         <= 1'b0;
            hold       <= 1'b1;
            phase      <= HOLD;
            stage      <= APPLY;
            timer      <= HOLD_LAST;
            ones       <= 13'd0;
            bit_index  <= 3'd5;
            base       <= 6'd0;
            held_count <= 11'd0;
            held_upper <= 1'b0;
        end else begin
            if (load_rise) begin
                code  <= code_sample;
                done  <= 1'b0;
                ok    <= 1'b0;
                hold  <= 1'b1;
                phase <= HOLD;
                stage <= LOAD;
                timer <= HOLD_LAST;
            end else if (cal_rise) begin
                code      <= FIRST_TRIAL;
                done      <= 1'b0;
                ok        <= 1'b0;
                hold      <= 1'b1;
                phase     <= HOLD;
                stage     <= SEARCH;
                timer     <= HOLD_LAST;
                bit_index <= 3'd5;
                base      <= 6'd0;
            end else begin
                case (phase)
                    HOLD:
                        if (timer == 12'd0) begin
                            hold  <= 1'b0;
                            phase <= WAIT;
                            timer <= WAIT_LAST;
                        end else begin
                            timer <= timer - 12'd1;
                        end

                    WAIT:
                        if (timer == 12'd0) begin
                            ones <= 13'd0;
                            if (stage == APPLY || stage == LOAD) begin
                                done  <= stage == LOAD;
                                phase <= IDLE;
                            end else begin
                                phase <= COUNT;
                                timer <= stage == FINAL ? FINAL_LAST : STEP_LAST;
                            end
                        end else begin
                            timer <= timer - 12'd1;
                        end

                    COUNT:
                        if (timer != 12'd0) begin
                            ones  <= total;
                            timer <= timer - 12'd1;
                        end else begin
                            case (stage)
                                SEARCH: begin
                                    base       <= kept_base;
                                    held_count <= step_count;
                                    held_upper <= !trial_kept;
                                    if (bit_index != 3'd0) begin
                                        code      <= next_trial;
                                        bit_index <= bit_index - 3'd1;
                                    end else if (kept_base == 6'd63) begin
                                        code  <= kept_base;
                                        stage <= FINAL;
                                    end else begin
                                        code  <= trial_kept ? kept_base + 6'd1 : kept_base;
                                        stage <= NEIGHBOUR;
                                    end
                                end

                                NEIGHBOUR: begin
                                    code  <= nearer;
                                    stage <= FINAL;
                                end

                                default: begin
                                    ok   <= final_ok;
                                    done <= 1'b1;
                                end
                            endcase

                            if (stage == FINAL) begin
                                phase <= IDLE;
                            end else begin
                                hold  <= 1'b1;
                                phase <= HOLD;
                                timer <= HOLD_LAST;
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
