// ============================================================================
// piestack_cal_cosim.v    d_cosim wrapper with one vector each way
// ============================================================================

// vlnggen reorders scalar ports, so the search is seen through one input
// vector {clk, rst_n, dec} and one output vector
// {done, cal_error, strobe, cmp_en, sel, trim}.
`timescale 1ps/1ps

module piestack_cal_cosim (
    input  wire [2:0]  in_bus,
    output wire [21:0] out_bus
);

    wire [15:0] trim;
    wire [1:0]  sel;
    wire        cmp_en;
    wire        strobe;
    wire        done;
    wire        cal_error;

    piestack_cal search (
        .clk       (in_bus[2]),
        .rst_n     (in_bus[1]),
        .dec       (in_bus[0]),
        .trim      (trim),
        .sel       (sel),
        .cmp_en    (cmp_en),
        .strobe    (strobe),
        .done      (done),
        .cal_error (cal_error)
    );

    assign out_bus = {done, cal_error, strobe, cmp_en, sel, trim};

endmodule
