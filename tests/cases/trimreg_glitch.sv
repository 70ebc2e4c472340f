// Deliberate test fault: a trim register whose TRIM[2] reads X for 2 ns from
// the time given as +glitch=NS, and is otherwise the real register.
`timescale 1ns / 1ps

module ninvref_trimreg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic [4:0] CODE,
    output logic [4:0] TRIM
);

    logic [4:0] held;
    logic       glitch = 1'b0;
    integer     at_ns;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            held <= 5'd0;
        else if (LOAD)
            held <= CODE;
    end

    initial
        if ($value$plusargs("glitch=%d", at_ns)) begin
            #(at_ns) glitch = 1'b1;
            #2 glitch = 1'b0;
        end

    assign TRIM = glitch ? {held[4:3], 1'bx, held[1:0]} : held;

endmodule
