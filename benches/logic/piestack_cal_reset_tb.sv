// ============================================================================
// piestack_cal_reset_tb.sv    Reset with unknown inputs, Icarus
// ============================================================================

`timescale 1ps/1ps

module piestack_cal_reset_tb;

    localparam int PERIOD_PS    = 2000;
    localparam int SAMPLE_PS    = 250;
    localparam int SEARCH_EDGES = 60;
    localparam int SEED         = 20261221;

    logic        clk;
    logic        rst_n;
    logic        dec;
    logic [15:0] trim;
    logic [1:0]  sel;
    logic        cmp_en;
    logic        strobe;
    logic        done;
    logic        cal_error;

    piestack_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .dec       (dec),
        .trim      (trim),
        .sel       (sel),
        .cmp_en    (cmp_en),
        .strobe    (strobe),
        .done      (done),
        .cal_error (cal_error)
    );

    // ------------------------------------------------------------ stimulus
    int seed = SEED;

    function automatic logic any_level(int draw);
        case (draw & 3)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic clock_edges(int count, bit unknown_dec);
        repeat (count) begin
            #(PERIOD_PS / 2) clk = 1'b1;
            #(PERIOD_PS / 2) clk = 1'b0;
            dec = unknown_dec ? any_level($random(seed)) : 1'($random(seed));
        end
    endtask

    // Release lead_ps before a rising edge, 0 for the same instant
    task automatic release_before_edge(int lead_ps);
        #(PERIOD_PS / 2 - lead_ps) rst_n = 1'b1;
        #(lead_ps) clk = 1'b1;
        #(PERIOD_PS / 2) clk = 1'b0;
        dec = 1'($random(seed));
    endtask

    // ------------------------------------------------------------ checker
    // Outputs are sampled on a grid of their own from the moment reset is
    // first asserted, so an unknown between clock edges is counted too.
    int unknowns = 0;
    int samples  = 0;
    bit checking = 1'b0;
    int ended     = 0;

    always #(SAMPLE_PS) begin
        if (checking) begin
            samples++;
            if ((^{trim, sel, cmp_en, strobe, done, cal_error}) === 1'bx) begin
                if (unknowns < 10)
                    $display("unknown output at %0t ps: trim %b sel %b cmp_en %b strobe %b done %b cal_error %b",
                             $time, trim, sel, cmp_en, strobe, done, cal_error);
                unknowns++;
            end
        end
    end

    // ------------------------------------------------------------ sequence
    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        dec   = 1'bx;

        // Reset asserted while clock and dec are unknown
        #100 rst_n = 1'b0;
        #100 checking = 1'b1;
        #(3 * PERIOD_PS);

        // Clock glitching through unknown, dec at any level
        repeat (4) begin
            #(PERIOD_PS / 4) clk = 1'b1;
            #(PERIOD_PS / 4) clk = 1'bx;
            #(PERIOD_PS / 4) clk = 1'b0;
            #(PERIOD_PS / 4) clk = 1'bz;
            dec = any_level($random(seed));
        end
        clk = 1'b0;
        clock_edges(8, 1'b1);

        // Release, then a whole search with dec at known levels
        rst_n = 1'b1;
        clock_edges(SEARCH_EDGES, 1'b0);
        if ((done | cal_error) === 1'b1) ended++;

        // Reset again in the middle of a search
        rst_n = 1'b0;
        clock_edges(4, 1'b1);
        rst_n = 1'b1;
        clock_edges(10, 1'b0);
        rst_n = 1'b0;
        clock_edges(4, 1'b1);
        rst_n = 1'b1;
        clock_edges(SEARCH_EDGES, 1'b0);
        if ((done | cal_error) === 1'b1) ended++;

        // Released 1 ps before a rising edge, then at the edge itself
        for (int lead_ps = 1; lead_ps >= 0; lead_ps--) begin
            rst_n = 1'b0;
            clock_edges(4, 1'b1);
            release_before_edge(lead_ps);
            clock_edges(SEARCH_EDGES, 1'b0);
            if ((done | cal_error) === 1'b1) ended++;
        end

        checking = 1'b0;
        if (samples == 0) $fatal(1, "no output was sampled");
        $display("reset test: %0d samples, search ended after %0d of 4 releases", samples, ended);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
