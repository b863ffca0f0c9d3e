// ============================================================================
// piestack_cal_tb.sv    Self-checking search bench around the model
// ============================================================================

`timescale 1ps/1ps

module piestack_cal_tb;

    localparam int PHASES      = 4;
    localparam int CODES       = 16;
    localparam int TARGET      = 25 * 1024;
    localparam int PERIOD_PS   = 2000;
    localparam int RESET_EDGES = 16;
    localparam int CYCLE_LIMIT = 400;
    localparam int HOLD_EDGES  = 20;
    localparam int FIRINGS     = PHASES * 5;

    // A phase is compared no sooner than 13 ns after its code last moved,
    // the settling that the averager's 4.4 ns pole needs
    localparam longint SETTLE_PS = 13000;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec   = 1'b0;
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

    always #(PERIOD_PS / 2) clk = ~clk;

    // ------------------------------------------------------------ comparator
    // The comparator samples the selected phase at its present code in the
    // low half of the strobe cycle and its latch changes only at the next
    // rising edge, so logic that reads dec a cycle early sees the previous
    // decision.
    int     width [PHASES][CODES];
    int     offset;
    logic   resolved;
    logic   fired = 1'b0;
    int     firings;
    int     early;
    logic [15:0] trim_seen = '0;
    longint moved_at [PHASES] = '{default: 0};

    always @(trim) begin
        for (int phase = 0; phase < PHASES; phase++)
            if (trim[4*phase +: 4] !== trim_seen[4*phase +: 4]) moved_at[phase] = $time;
        trim_seen = trim;
    end

    always @(negedge clk) begin
        fired <= strobe && cmp_en;
        if (strobe && cmp_en) begin
            resolved <= (width[sel][trim[4*sel +: 4]] + offset > TARGET);
            firings++;
            if ($time - moved_at[sel] < SETTLE_PS) begin
                if (early == 0)
                    $display("case %s: phase %0d decided %0d ps after its code moved",
                             token, sel, $time - moved_at[sel]);
                early++;
            end
        end
    end

    always @(posedge clk)
        if (fired) dec <= resolved;

    // ------------------------------------------------------------ case file
    int    file;
    int    expected [PHASES];
    int    expected_error;
    int    expected_cycles = -1;
    int    release_ps;
    string token;
    string rest;

    function automatic logic [3:0] code_of(int phase);
        return trim[4*phase +: 4];
    endfunction

    task automatic read_int(output int value);
        if ($fscanf(file, "%d", value) != 1) $fatal(1, "case file: a number is missing after %s", token);
    endtask

    // ------------------------------------------------------------ one case
    task automatic run_case(output bit failed);
        int   cycles = 0;
        logic [15:0] final_trim;

        failed = 1'b0;
        rst_n  = 1'b0;
        dec    = 1'b0;
        repeat (RESET_EDGES) @(posedge clk);

        // Release at release_ps from a rising edge. At 0 ps the release and
        // the edge fall in one time step, so the synchroniser may take it at
        // that edge and done may come one edge sooner.
        if (release_ps < 0) #(PERIOD_PS + release_ps);
        else if (release_ps > 0) #(release_ps);
        if (trim !== '0 || sel !== 2'd0 || cmp_en !== 1'b1 || strobe !== 1'b0 ||
            done !== 1'b0 || cal_error !== 1'b0) begin
            $display("case %s: outputs not at their reset levels", token);
            failed = 1'b1;
        end
        firings = 0;
        early   = 0;
        rst_n   = 1'b1;

        while (!(done || cal_error) && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        if (!(done || cal_error)) begin
            $display("case %s: neither done nor cal_error within %0d cycles", token, CYCLE_LIMIT);
            failed = 1'b1;
            return;
        end
        if (cycles != expected_cycles && !(release_ps == 0 && cycles == expected_cycles - 1)) begin
            $display("case %s: search ended after %0d cycles, model %0d", token, cycles, expected_cycles);
            failed = 1'b1;
        end
        if (cal_error !== 1'(expected_error) || done !== !1'(expected_error)) begin
            $display("case %s: done %b cal_error %b, model cal_error %0d", token, done, cal_error, expected_error);
            failed = 1'b1;
        end
        for (int phase = 0; phase < PHASES; phase++) begin
            if (code_of(phase) != 4'(expected[phase])) begin
                $display("case %s: phase %0d code %0d, model %0d", token, phase, code_of(phase), expected[phase]);
                failed = 1'b1;
            end
        end
        if (firings != FIRINGS) begin
            $display("case %s: comparator fired %0d times, not %0d", token, firings, FIRINGS);
            failed = 1'b1;
        end
        if (early != 0) failed = 1'b1;

        // Codes and status held, detector off
        final_trim = trim;
        repeat (HOLD_EDGES) begin
            @(posedge clk);
            #1;
            if (trim !== final_trim || cmp_en !== 1'b0 || strobe !== 1'b0 ||
                done !== !1'(expected_error) || cal_error !== 1'(expected_error)) begin
                $display("case %s: outputs moved after the search ended", token);
                failed = 1'b1;
                break;
            end
        end
    endtask

    // ------------------------------------------------------------ main
    string path;
    int    cases    = 0;
    int    failures = 0;
    bit    failed;

    initial begin

        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        while ($fscanf(file, "%s", token) == 1) begin
            if (token.substr(0, 0) == "#") begin
                void'($fgets(rest, file));
                continue;
            end
            if (token == "cycles") begin
                read_int(expected_cycles);
                continue;
            end
            if (expected_cycles < 0) $fatal(1, "case file: cycles must come before the cases");

            read_int(release_ps);
            if (release_ps <= -PERIOD_PS || release_ps >= PERIOD_PS)
                $fatal(1, "case %s: release %0d ps is not within a period of an edge", token, release_ps);
            read_int(offset);
            for (int phase = 0; phase < PHASES; phase++)
                for (int code = 0; code < CODES; code++)
                    read_int(width[phase][code]);
            for (int phase = 0; phase < PHASES; phase++) begin
                read_int(expected[phase]);
                if (expected[phase] < 0 || expected[phase] >= CODES)
                    $fatal(1, "case %s: expected code %0d out of range", token, expected[phase]);
            end
            read_int(expected_error);
            if (expected_error != 0 && expected_error != 1)
                $fatal(1, "case %s: cal_error must be 0 or 1, not %0d", token, expected_error);

            run_case(failed);
            cases++;
            if (failed) failures++;
        end
        $fclose(file);

        if (cases == 0) $fatal(1, "case file %s holds no case", path);
        $display("logic bench: %0d cases, %0d cycles each to done or cal_error", cases, expected_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
