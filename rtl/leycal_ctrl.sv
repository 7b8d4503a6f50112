// ---------------------------------------------------------------------------
// leycal_ctrl.sv               CDS phases and power-up trim search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module leycal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [4:0] gain_pin,
    output logic       ph1a,
    output logic       ph1,
    output logic       ph1d,
    output logic       ph2,
    output logic       exc,
    output logic       stb,
    output logic [9:0] decc,
    output logic [4:0] gain,
    output logic       srch,
    output logic       done
);

    // ------------------------------------------------------------- phase ticks

    localparam logic [4:0] TICK_PH1_RISE  = 5'd1;
    localparam logic [4:0] TICK_DECIDE    = 5'd2;
    localparam logic [4:0] TICK_PH1A_FALL = 5'd9;
    localparam logic [4:0] TICK_PH1_FALL  = 5'd15;
    localparam logic [4:0] TICK_PH1D_FALL = 5'd16;
    localparam logic [4:0] TICK_PH2_RISE  = 5'd17;
    localparam logic [4:0] TICK_STB_RISE  = 5'd30;
    localparam logic [4:0] TICK_STB_FALL  = 5'd31;

    // Three periods at mid-code let the CSA and its CMFB settle after reset.
    localparam int unsigned SETTLE_PERIODS = 3;
    localparam int unsigned VOTES          = 3;
    localparam logic [9:0]  CODE_MID       = 10'd512;
    localparam logic [4:0]  GAIN_SEARCH    = 5'd31;

    // ------------------------------------------------------------- tick counter

    logic [4:0] tick;
    logic [4:0] tick_next;

    assign tick_next = tick + 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) tick <= 5'd0;
        else        tick <= tick_next;
    end

    // ------------------------------------------------------------- phases

    // Every phase is a register decoded from the next tick, so each edge
    // leaves the block one clock edge after its tick starts, free of glitches.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph1a <= 1'b0;
            ph1  <= 1'b0;
            ph1d <= 1'b0;
            ph2  <= 1'b0;
            exc  <= 1'b0;
            stb  <= 1'b0;
        end else begin
            ph1a <= (tick_next >= TICK_PH1_RISE) && (tick_next < TICK_PH1A_FALL);
            ph1  <= (tick_next >= TICK_PH1_RISE) && (tick_next < TICK_PH1_FALL);
            ph1d <= (tick_next >= TICK_PH1_RISE) && (tick_next < TICK_PH1D_FALL);
            ph2  <= (tick_next >= TICK_PH2_RISE);
            exc  <= (tick_next >= TICK_PH2_RISE) || (tick_next < TICK_PH1_RISE);
            stb  <= (tick_next >= TICK_STB_RISE) && (tick_next < TICK_STB_FALL);
        end
    end

    // ------------------------------------------------------------- search

    typedef enum logic [2:0] {
        SETTLE,
        BITS,
        VOTE,
        CHECK,
        FINISHED
    } state_t;

    state_t     state;
    logic [1:0] count;
    logic [3:0] bit_index;
    logic [9:0] code;
    logic [1:0] ayes;
    logic [1:0] votes_seen;
    logic       check_up;
    logic       decide;
    logic       majority;

    assign decide   = (tick_next == TICK_DECIDE);
    assign majority = (ayes + {1'b0, cmp}) >= 2'd2;

    // The clock edge that starts tick 2 takes the compare strobed at tick 30
    // of the period before, made with the code that edge's predecessor set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= SETTLE;
            count      <= 2'd0;
            bit_index  <= 4'd9;
            code       <= CODE_MID;
            ayes       <= 2'd0;
            votes_seen <= 2'd0;
            check_up   <= 1'b0;
        end else if (decide) begin
            case (state)
                SETTLE: begin
                    if (count == 2'(SETTLE_PERIODS)) begin
                        code[9]   <= cmp;
                        code[8]   <= 1'b1;
                        bit_index <= 4'd8;
                        state     <= BITS;
                    end else begin
                        count <= count + 2'd1;
                    end
                end

                BITS: begin
                    code[bit_index] <= cmp;
                    if (bit_index == 4'd1) begin
                        code[0]    <= 1'b1;
                        ayes       <= 2'd0;
                        votes_seen <= 2'd0;
                        state      <= VOTE;
                    end else begin
                        code[bit_index - 4'd1] <= 1'b1;
                    end
                    bit_index <= bit_index - 4'd1;
                end

                // Bit 0 by a majority of three compares
                VOTE: begin
                    if (votes_seen == 2'(VOTES - 1)) begin
                        ayes       <= 2'd0;
                        votes_seen <= 2'd0;
                        if (majority) begin
                            check_up <= 1'b1;
                            if (code == 10'd1023) state <= FINISHED;
                            else begin
                                code  <= code + 10'd1;
                                state <= CHECK;
                            end
                        end else begin
                            code[0]  <= 1'b0;
                            check_up <= 1'b0;
                            state    <= CHECK;
                        end
                    end else begin
                        ayes       <= ayes + {1'b0, cmp};
                        votes_seen <= votes_seen + 2'd1;
                    end
                end

                // The other bound of the result was decided by a single
                // compare at a higher bit, so it is tested again by a
                // majority and the code moves one step where it fails.
                CHECK: begin
                    if (votes_seen == 2'(VOTES - 1)) begin
                        if (check_up && !majority)
                            code <= code - 10'd1;
                        else if (!check_up && !majority && code != 10'd0)
                            code <= code - 10'd1;
                        state <= FINISHED;
                    end else begin
                        ayes       <= ayes + {1'b0, cmp};
                        votes_seen <= votes_seen + 2'd1;
                    end
                end

                FINISHED: ;

                default: state <= FINISHED;
            endcase
        end
    end

    // ------------------------------------------------------------- outputs

    assign decc = code;
    assign srch = (state != FINISHED);
    assign done = (state == FINISHED);
    assign gain = done ? gain_pin : GAIN_SEARCH;

endmodule
