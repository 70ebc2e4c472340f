// The trim register holds the five-bit two's complement code in front of the
// macro's TRIM pins, in the core supply domain (VDDD). RST_N low clears it at
// once to code 0, which selects TAP16, the untrimmed middle of the range.
// While LOAD is high, a rising edge of CLK takes CODE, so all five TRIM bits
// change on the same edge.
`timescale 1ns / 1ps

module ninvref_trimreg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic [4:0] CODE,
    output logic [4:0] TRIM
);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            TRIM <= 5'd0;
        else if (LOAD)
            TRIM <= CODE;
    end

endmodule
