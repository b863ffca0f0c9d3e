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
    output logic        done
);

    // Cycles of clk before the first decision, for the averagers to follow
    // the first trial bit (8 steps, 17 ns to 3% with the 4.4 ns pole), and
    // before each later decision, for the charge that a change of sel
    // leaves on the comparator input (decided 3 ns after the change). Each
    // phase then has 13 ns between its trial bit and its next decision.
    localparam int FIRST_SETTLE_CYCLES = 8;
    localparam int SELECT_WAIT_CYCLES  = 1;

    typedef enum logic [2:0] {
        START,
        WAIT,
        FIRE,
        LAST,
        IDLE
    } state_t;

    state_t      state;
    logic [15:0] code;
    logic [1:0]  bit_index;
    logic [1:0]  phase;
    logic [3:0]  count;
    logic [3:0]  wait_last;
    logic        pending;
    logic [1:0]  pending_phase;
    logic [1:0]  pending_bit;
    logic [3:0]  decided;

    // Phase k on trim[4k+3:4k]
    assign trim = code;

    // Code of the phase last compared once dec is applied
    always_comb begin
        decided = code[4*pending_phase +: 4];
        if (!dec) decided[pending_bit] = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            code          <= '0;
            bit_index     <= 2'd3;
            phase         <= 2'd0;
            count         <= 4'd0;
            wait_last     <= 4'd0;
            pending       <= 1'b0;
            pending_phase <= 2'd0;
            pending_bit   <= 2'd0;
            sel           <= 2'd0;
            cmp_en        <= 1'b1;
            strobe        <= 1'b0;
            done          <= 1'b0;
        end else begin

            // Decision of the previous slot. dec is read one cycle after the
            // comparator fired, so it has a whole cycle to resolve, and the
            // phase then takes its next trial bit while the other three are
            // compared.
            if (pending) begin
                pending <= 1'b0;
                if (pending_bit != 2'd0)
                    code[4*pending_phase +: 4] <= decided | (4'd1 << (pending_bit - 2'd1));
                else
                    code[4*pending_phase +: 4] <= (decided == 4'd15) ? 4'd15 : decided + 4'd1;
            end

            case (state)

                // Trial bit 3 on every phase
                START: begin
                    for (int k = 0; k < 4; k++) code[4*k + 3] <= 1'b1;
                    count     <= 4'd0;
                    wait_last <= 4'(FIRST_SETTLE_CYCLES - 1);
                    state     <= WAIT;
                end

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
                    pending_phase <= phase;
                    pending_bit   <= bit_index;
                    if (phase == 2'd3 && bit_index == 2'd0) begin
                        state <= LAST;
                    end else begin
                        if (phase == 2'd3) bit_index <= bit_index - 2'd1;
                        phase     <= phase + 2'd1;
                        sel       <= phase + 2'd1;
                        count     <= 4'd0;
                        wait_last <= 4'(SELECT_WAIT_CYCLES - 1);
                        state     <= WAIT;
                    end
                end

                LAST: begin
                    cmp_en <= 1'b0;
                    done   <= 1'b1;
                    state  <= IDLE;
                end

                IDLE: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
