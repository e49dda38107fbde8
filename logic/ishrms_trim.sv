// ---------------------------------------------------------------------------
// ishrms_trim.sv : six-bit trim word register
// ---------------------------------------------------------------------------

module ishrms_trim (
    input  logic       reset_n,
    input  logic       load,
    input  logic [5:0] data,
    output logic [5:0] code
);

    localparam logic [5:0] CODE_RESET = 6'd32;

    // Word taken on the rising strobe edge
    always_ff @(posedge load or negedge reset_n)
        if (!reset_n)
            code <= CODE_RESET;
        else
            code <= data;

endmodule
