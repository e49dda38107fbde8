// ---------------------------------------------------------------------------
// reset_test.sv : trim register reset from unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam logic [5:0] CODE_RESET = 6'd32;

    logic       reset_n;
    logic       load;
    logic [5:0] data;
    wire  [5:0] code;

    int unknowns = 0;
    int failures = 0;
    int checks   = 0;

    ishrms_trim register (
        .reset_n (reset_n),
        .load    (load),
        .data    (data),
        .code    (code)
    );

    // ---------------------------------------------------------------- checks
    task automatic check(input string step, input logic [5:0] expected);
        int unknown_bits = 0;
        checks++;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(code[bit_index]))
                unknown_bits++;
        unknowns += unknown_bits;
        if (unknown_bits != 0 || code !== expected) begin
            failures++;
            $display("# FAIL %s: code %b, expected %b", step, code, expected);
        end
    endtask

    task automatic strobe(input logic [5:0] word);
        data = word;
        #40 load = 1'b1;
        #10 data = ~word;
        #40 load = 1'b0;
        #10;
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        reset_n = 1'b0;
        load    = 1'bx;
        data    = 6'bx;
        #1 check("reset at time zero, inputs unknown", CODE_RESET);

        // Strobe edges and unknown data while reset is held
        #9  load = 1'b1;
        #10 load = 1'bx;
        #10 load = 1'b0;
        #10 load = 1'b1;
        data = 6'b010101;
        #10 check("strobe during reset", CODE_RESET);

        load = 1'b0;
        data = 6'b0;
        #10 check("inputs known, reset held", CODE_RESET);

        #10 reset_n = 1'b1;
        #10 check("reset released", CODE_RESET);
        data = 6'b111111;
        #40 check("data moves without a strobe", CODE_RESET);

        strobe(6'd21);
        check("word 21 loaded", 6'd21);
        strobe(6'd0);
        check("word 0 loaded", 6'd0);
        strobe(6'd63);
        check("word 63 loaded", 6'd63);
        #200 check("word 63 held", 6'd63);

        // Reset asserted between strobes, with the strobe idle
        #17 reset_n = 1'b0;
        #1  check("reset asserted mid-period", CODE_RESET);
        #20 reset_n = 1'b1;
        #20 strobe(6'd45);
        check("word 45 after a second reset", 6'd45);

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
