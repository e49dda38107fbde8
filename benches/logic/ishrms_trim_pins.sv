// ---------------------------------------------------------------------------
// ishrms_trim_pins.sv : trim register with vector ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen and the d_cosim shim order scalar ports their own way, so the
// register is seen through one input and one output vector.
module ishrms_trim_pins (
    input  logic [7:0] pins,
    output logic [5:0] trim
);

    ishrms_trim register (
        .reset_n (pins[7]),
        .load    (pins[6]),
        .data    (pins[5:0]),
        .code    (trim)
    );

endmodule
