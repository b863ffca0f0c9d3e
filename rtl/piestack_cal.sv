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
    output logic        done
);

    localparam int SETTLE_CYCLES = 8;

    typedef enum logic [2:0] {
        TRIAL,
        SETTLE,
        COMPARE,
        FINISH,
        IDLE
    } state_t;

    state_t     state;
    logic [15:0] code;
    logic [1:0] bit_index;
    logic [1:0] phase;
    logic [2:0] count;
    logic       strobe;

    // Phase k on trim[4k+3:4k]
    assign trim = code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= TRIAL;
            code      <= '0;
            bit_index <= 2'd3;
            phase     <= 2'd0;
            count     <= 3'd0;
            strobe    <= 1'b0;
            sel       <= 2'd0;
            cmp_en    <= 1'b1;
            done      <= 1'b0;
        end else begin
            case (state)

                // Trial bit on every phase
                TRIAL: begin
                    for (int k = 0; k < 4; k++) code[{2'(k), bit_index}] <= 1'b1;
                    phase <= 2'd0;
                    sel   <= 2'd0;
                    count <= 3'd0;
                    state <= SETTLE;
                end

                // Averagers settle on the new widths
                SETTLE: begin
                    count <= count + 3'd1;
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        strobe <= 1'b0;
                        state  <= COMPARE;
                    end
                end

                // dec is read two edges after sel moved, so one whole
                // comparison has run on a settled mux
                COMPARE: begin
                    strobe <= ~strobe;
                    if (strobe) begin
                        if (!dec) code[{phase, bit_index}] <= 1'b0;
                        if (phase == 2'd3) begin
                            if (bit_index == 2'd0) begin
                                state <= FINISH;
                            end else begin
                                bit_index <= bit_index - 2'd1;
                                state     <= TRIAL;
                            end
                        end else begin
                            phase <= phase + 2'd1;
                            sel   <= phase + 2'd1;
                        end
                    end
                end

                // One step to the narrow side, saturating
                FINISH: begin
                    for (int k = 0; k < 4; k++)
                        if (code[4*k +: 4] != 4'd15) code[4*k +: 4] <= code[4*k +: 4] + 4'd1;
                    cmp_en <= 1'b0;
                    state  <= IDLE;
                end

                IDLE: begin
                    done <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
