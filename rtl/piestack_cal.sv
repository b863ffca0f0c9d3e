// ============================================================================
// piestack_cal.sv    Start-up pulse-width search, bit-major SAR
// ============================================================================

`timescale 1ps/1ps

module piestack_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic [15:0] trim,
    output logic [1:0]  sel,
    output logic        cmp_en,
    output logic        strobe,
    output logic        done,
    output logic        cal_error
);

    // Every phase is compared at code 0 first, on the averages that settled
    // while reset was held, and takes trial bit 3 as soon as that comparison
    // has fired. The bit-3 round then waits FIRST_SETTLE_CYCLES after the
    // last code-0 comparison in place of the select wait, which gives every
    // phase 17 ns between trial bit 3 and its decision (2.7% of the step
    // left with the 4.4 ns pole). Every later decision waits
    // SELECT_WAIT_CYCLES after a change of sel, for the charge it leaves on
    // the comparator input, and each phase then has 13 ns between a trial
    // bit and its next decision.
    localparam int FIRST_SETTLE_CYCLES = 2;
    localparam int SELECT_WAIT_CYCLES  = 1;

    typedef enum logic [1:0] {
        WAIT,
        FIRE,
        LAST,
        IDLE
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] release_sync;
    logic       search_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign search_rst_n = release_sync[1];

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    state_t      state;
    logic [15:0] code;
    logic        zero_round;
    logic [1:0]  bit_index;
    logic [1:0]  phase;
    logic [3:0]  count;
    logic [3:0]  wait_last;
    logic [3:0]  wide_at_zero;
    logic        failed;

    logic        pending;
    logic        pending_zero;
    logic [1:0]  pending_phase;
    logic [1:0]  pending_bit;
    logic [3:0]  held;
    logic        held_wide;

    logic [3:0]  decided;
    logic [3:0]  raised;
    logic        out_of_range;

    // Phase k on trim[4k+3:4k]
    assign trim = code;

    // Code of the phase last compared once dec is applied. held is the
    // code captured when the comparator fired, which keeps the select of
    // one phase of four out of the path from dec into trim.
    always_comb begin
        decided = held;
        if (!dec) decided[pending_bit] = 1'b0;
    end

    // Final raise, saturating at 15, except on a phase narrow at code 0
    always_comb begin
        if (decided == 4'd0 && !held_wide)
            raised = 4'd0;
        else
            raised = (decided == 4'd15) ? 4'd15 : decided + 4'd1;
    end

    // Still wide at code 15, or narrow at every code down to 0
    assign out_of_range = pending && !pending_zero && pending_bit == 2'd0 &&
                          (decided == 4'd15 || (decided == 4'd0 && !held_wide));

    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state         <= WAIT;
            code          <= '0;
            zero_round    <= 1'b1;
            bit_index     <= 2'd3;
            phase         <= 2'd0;
            count         <= 4'd0;
            wait_last     <= 4'd0;
            wide_at_zero  <= 4'd0;
            failed        <= 1'b0;
            pending       <= 1'b0;
            pending_zero  <= 1'b0;
            pending_phase <= 2'd0;
            pending_bit   <= 2'd0;
            held          <= 4'd0;
            held_wide     <= 1'b0;
            sel           <= 2'd0;
            cmp_en        <= 1'b1;
            strobe        <= 1'b0;
            done          <= 1'b0;
            cal_error     <= 1'b0;
        end else begin

            // Decision of the previous slot. dec is read one cycle after the
            // comparator fired, so it has a whole cycle to resolve.
            if (pending) begin
                pending <= 1'b0;
                if (pending_zero)
                    wide_at_zero[pending_phase] <= dec;
                else if (pending_bit != 2'd0)
                    code[4*pending_phase +: 4] <= decided | (4'd1 << (pending_bit - 2'd1));
                else
                    code[4*pending_phase +: 4] <= raised;
                if (out_of_range) failed <= 1'b1;
            end

            case (state)

                // strobe rises at the last wait edge, so the comparator
                // resolves in the low half of the next cycle
                WAIT: begin
                    count <= count + 4'd1;
                    if (count == wait_last) begin
                        strobe <= 1'b1;
                        state  <= FIRE;
                    end
                end

                // Next phase selected while dec is held by the latch
                FIRE: begin
                    strobe        <= 1'b0;
                    pending       <= 1'b1;
                    pending_zero  <= zero_round;
                    pending_phase <= phase;
                    pending_bit   <= bit_index;
                    held          <= code[4*phase +: 4];
                    held_wide     <= wide_at_zero[phase];

                    // Trial bit 3 needs no decision, so it is set as soon as
                    // the code-0 comparison has fired
                    if (zero_round) code[4*phase + 3] <= 1'b1;

                    if (!zero_round && phase == 2'd3 && bit_index == 2'd0) begin
                        state <= LAST;
                    end else begin
                        if (phase == 2'd3 && !zero_round) bit_index <= bit_index - 2'd1;
                        if (phase == 2'd3) zero_round <= 1'b0;
                        phase     <= phase + 2'd1;
                        sel       <= phase + 2'd1;
                        count     <= 4'd0;
                        wait_last <= (zero_round && phase == 2'd3) ? 4'(FIRST_SETTLE_CYCLES - 1)
                                                                  : 4'(SELECT_WAIT_CYCLES - 1);
                        state     <= WAIT;
                    end
                end

                // done stays low on a phase out of range
                LAST: begin
                    cmp_en    <= 1'b0;
                    done      <= !(failed || out_of_range);
                    cal_error <= failed || out_of_range;
                    state     <= IDLE;
                end

                IDLE: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
