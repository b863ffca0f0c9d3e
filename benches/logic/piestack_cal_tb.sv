// ============================================================================
// piestack_cal_tb.sv    Self-checking search bench around the model
// ============================================================================

`timescale 1ps/1ps

module piestack_cal_tb;

    localparam int PHASES      = 4;
    localparam int CODES       = 16;
    localparam int TARGET      = 25 * 1024;
    localparam int PERIOD_PS   = 2000;
    localparam int RESET_EDGES = 4;
    localparam int CYCLE_LIMIT = 400;
    localparam int HOLD_EDGES  = 20;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec   = 1'b0;
    logic [15:0] trim;
    logic [1:0]  sel;
    logic        cmp_en;
    logic        strobe;
    logic        done;

    piestack_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .dec    (dec),
        .trim   (trim),
        .sel    (sel),
        .cmp_en (cmp_en),
        .strobe (strobe),
        .done   (done)
    );

    always #(PERIOD_PS / 2) clk = ~clk;

    // ------------------------------------------------------------ comparator
    // The comparator samples the selected phase at its present code in the
    // low half of the strobe cycle and its latch changes only at the next
    // rising edge, so logic that reads dec a cycle early sees the previous
    // decision.
    int   width [PHASES][CODES];
    int   offset;
    logic resolved;
    logic fired = 1'b0;

    always @(negedge clk) begin
        fired <= strobe && cmp_en;
        if (strobe && cmp_en)
            resolved <= (width[sel][trim[4*sel +: 4]] + offset > TARGET);
    end

    always @(posedge clk)
        if (fired) dec <= resolved;

    // ------------------------------------------------------------ case file
    int    file;
    int    expected [PHASES];
    int    expected_cycles = -1;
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
        @(negedge clk) rst_n = 1'b1;

        while (!done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        if (!done) begin
            $display("case %s: no done within %0d cycles", token, CYCLE_LIMIT);
            failed = 1'b1;
            return;
        end
        if (cycles != expected_cycles) begin
            $display("case %s: done after %0d cycles, model %0d", token, cycles, expected_cycles);
            failed = 1'b1;
        end
        for (int phase = 0; phase < PHASES; phase++) begin
            if (code_of(phase) != 4'(expected[phase])) begin
                $display("case %s: phase %0d code %0d, model %0d", token, phase, code_of(phase), expected[phase]);
                failed = 1'b1;
            end
        end

        // Codes held, detector off
        final_trim = trim;
        repeat (HOLD_EDGES) begin
            @(posedge clk);
            #1;
            if (trim !== final_trim || cmp_en !== 1'b0 || strobe !== 1'b0 || done !== 1'b1) begin
                $display("case %s: outputs moved after done", token);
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

            read_int(offset);
            for (int phase = 0; phase < PHASES; phase++)
                for (int code = 0; code < CODES; code++)
                    read_int(width[phase][code]);
            for (int phase = 0; phase < PHASES; phase++) begin
                read_int(expected[phase]);
                if (expected[phase] < 0 || expected[phase] >= CODES)
                    $fatal(1, "case %s: expected code %0d out of range", token, expected[phase]);
            end

            run_case(failed);
            cases++;
            if (failed) failures++;
        end
        $fclose(file);

        if (cases == 0) $fatal(1, "case file %s holds no case", path);
        $display("logic bench: %0d cases, %0d cycles each to done", cases, expected_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
