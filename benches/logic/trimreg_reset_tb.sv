// Reset test of the trim register: every input unknown until reset is asserted
`timescale 1ns / 1ps

module trimreg_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       load;
    logic [4:0] code;
    wire  [4:0] trim;

    ninvref_trimreg register (
        .CLK(clk), .RST_N(rst_n), .LOAD(load), .CODE(code), .TRIM(trim)
    );

    integer unknown = 0;
    integer samples = 0;

    task automatic count_unknown(input string when);
        integer bit_index;
        samples = samples + 1;
        for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
            if ($isunknown(trim[bit_index])) begin
                unknown = unknown + 1;
                $display("TRIM[%0d] unknown %s", bit_index, when);
            end
    endtask

    initial begin
        clk = 1'bx;
        rst_n = 1'bx;
        load = 1'bx;
        code = 5'bx;
        #20.0;
        rst_n = 1'b0;
        #10.0;
        count_unknown("in reset, every other input unknown");

        // the clock starts and LOAD falls while reset is still asserted; CODE stays unknown
        clk = 1'b0;
        load = 1'b0;
        repeat (2) begin
            #10.0 clk = 1'b1;
            #10.0 clk = 1'b0;
        end
        count_unknown("in reset, clock running");

        #5.0 rst_n = 1'b1;
        repeat (4) begin
            #5.0 clk = 1'b1;
            #10.0 clk = 1'b0;
            #5.0;
        end
        count_unknown("after reset, LOAD low");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("trimreg_reset_tb done");
        $finish;
    end

endmodule
