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

    // TRIM is watched from 1 ns after reset is asserted to the end of the test:
    // once when the watch starts and again at every change of any bit.
    bit watching = 1'b0;
    integer unknown = 0;
    integer changes = 0;
    realtime watch_start;

    task automatic count_unknown();
        integer bit_index;
        for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
            if ($isunknown(trim[bit_index])) begin
                unknown = unknown + 1;
                $display("TRIM[%0d] unknown at %.3f ns", bit_index, $realtime);
            end
    endtask

    always @(trim)
        if (watching) begin
            changes = changes + 1;
            count_unknown();
        end

    initial begin
        clk = 1'bx;
        rst_n = 1'bx;
        load = 1'bx;
        code = 5'bx;
        #20.0;
        rst_n = 1'b0;
        #1.0;
        watching = 1'b1;
        watch_start = $realtime;
        count_unknown();

        // the clock starts and LOAD falls while reset is still asserted; CODE stays unknown
        #9.0;
        clk = 1'b0;
        load = 1'b0;
        repeat (2) begin
            #10.0 clk = 1'b1;
            #10.0 clk = 1'b0;
        end

        #5.0 rst_n = 1'b1;
        repeat (4) begin
            #5.0 clk = 1'b1;
            #10.0 clk = 1'b0;
            #5.0;
        end

        $display("watched_ns = %0d", $rtoi($realtime - watch_start));
        $display("changes = %0d", changes);
        $display("unknown_outputs = %0d", unknown);
        $display("trimreg_reset_tb done");
        $finish;
    end

endmodule
