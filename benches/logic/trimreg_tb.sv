// Self-checking testbench of the trim register driving the real-number model
`timescale 1ns / 1ps

module trimreg_tb;

    // Each code step of VREF must rise with the code and lie in this band, per code.
    // The specification's step is at most 8 mV and the design's about 6 mV.
    localparam real STEP_MIN = 3.0e-3;
    localparam real STEP_MAX = 8.0e-3;
    // largest VREF change where the code stays the same
    localparam real HOLD_BAND = 0.5e-3;
    // VREF must move less than this over the last 10 us of a wait
    localparam real SETTLED_BAND = 20.0e-6;

    localparam real CLOCK_NS = 20.0;
    localparam real SETTLE_NS = 200000.0;
    localparam integer SEED = 20240611;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [4:0] code = 5'd0;
    logic [4:0] trim;

    real vdd = 0.0;
    real vddd = 0.0;
    real temp = 27.0;
    real vref;

    ninvref_trimreg register (
        .CLK(clk), .RST_N(rst_n), .LOAD(load), .CODE(code), .TRIM(trim)
    );

    ninvref_model model (
        .VDD(vdd), .VDDD(vddd), .TEMP(temp), .TRIM(trim), .VREF(vref)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    integer checks = 0;
    integer failures = 0;
    integer held = 0;
    real vref_held;
    real vref_now;
    real vref_middle;
    integer order [0:31];
    integer seed;
    integer i;
    integer j;
    integer swap;
    integer pass;

    task automatic check(input bit passed, input string what);
        checks = checks + 1;
        if (!passed) begin
            failures = failures + 1;
            $display("check failed at %0t ns: %s", $time / 1000, what);
        end
    endtask

    // wait, then check that VREF has stopped moving, and keep its value
    task automatic settle(output real value);
        real earlier;
        #(SETTLE_NS - 10000.0);
        earlier = vref;
        #10000.0;
        value = vref;
        check(value - earlier < SETTLED_BAND && earlier - value < SETTLED_BAND,
              $sformatf("VREF still moves %.1f uV over 10 us at code %0d", 1e6 * (value - earlier), $signed(trim)));
    endtask

    // one load strobe around one rising edge; TRIM holds until that edge and then
    // takes every bit of the new code at once
    task automatic load_code(input integer next);
        logic [4:0] held_trim;
        held_trim = trim;
        @(negedge clk);
        code = next[4:0];
        load = 1'b1;
        #(CLOCK_NS / 2.0 - 1.0);
        check(trim === held_trim, $sformatf("TRIM left %b before the loading edge", held_trim));
        @(posedge clk);
        #1.0;
        check(trim === next[4:0], $sformatf("TRIM %b after loading %0d", trim, next));
        @(negedge clk);
        load = 1'b0;
    endtask

    // load, settle, and judge the VREF step against the code step
    task automatic step_to(input integer next);
        integer previous;
        real delta;
        real per_code;
        previous = $signed(trim);
        load_code(next);
        settle(vref_now);
        delta = vref_now - vref_held;
        if (next == previous) begin
            check(delta < HOLD_BAND && -delta < HOLD_BAND,
                  $sformatf("VREF moved %.3f mV reloading code %0d", 1e3 * delta, next));
        end else begin
            per_code = delta / (next - previous);
            check(per_code > 0.0,
                  $sformatf("VREF moved %.3f mV from code %0d to %0d, against the code", 1e3 * delta, previous, next));
            check(per_code >= STEP_MIN && per_code <= STEP_MAX,
                  $sformatf("%.3f mV a code from %0d to %0d, outside %.0f to %.0f mV",
                            1e3 * per_code, previous, next, 1e3 * STEP_MIN, 1e3 * STEP_MAX));
        end
        vref_held = vref_now;
    endtask

    initial begin
        // supplies ramp from 0 V while reset is asserted
        for (i = 1; i <= 100; i = i + 1) begin
            #100.0;
            vdd = 3.3 * i / 100.0;
            vddd = 1.2 * i / 100.0;
        end
        #10003.0;
        check(trim === 5'd0, $sformatf("TRIM %b in reset", trim));
        rst_n = 1'b1;
        settle(vref_held);
        vref_middle = vref_held;
        check(vref_middle > 0.9 && vref_middle < 1.2, $sformatf("VREF %.4f V at code 0 is not a working reference", vref_middle));

        // every code upwards from -16, then downwards from +15
        for (i = -16; i <= 15; i = i + 1)
            step_to(i);
        for (i = 14; i >= -16; i = i - 1)
            step_to(i);

        // every code twice in a shuffled order, a repeat included
        seed = SEED;
        for (pass = 0; pass < 2; pass = pass + 1) begin
            for (i = 0; i < 32; i = i + 1)
                order[i] = i - 16;
            for (i = 31; i > 0; i = i - 1) begin
                j = {$random(seed)} % (i + 1);
                swap = order[i];
                order[i] = order[j];
                order[j] = swap;
            end
            for (i = 0; i < 32; i = i + 1)
                step_to(order[i]);
        end
        step_to(order[31]);

        // a new CODE without LOAD changes nothing
        code = ~trim;
        held = $signed(trim);
        repeat (50) @(posedge clk);
        #1.0;
        check($signed(trim) == held, $sformatf("TRIM %b moved without LOAD", trim));
        settle(vref_now);
        check(vref_now - vref_held < HOLD_BAND && vref_held - vref_now < HOLD_BAND,
              $sformatf("VREF moved %.3f mV without LOAD", 1e3 * (vref_now - vref_held)));

        // reset in the middle of a clock phase clears TRIM at once, back to code 0
        step_to(15);
        @(posedge clk);
        #3.0;
        rst_n = 1'b0;
        #1.0;
        check(trim === 5'd0, $sformatf("TRIM %b 1 ns after reset", trim));
        settle(vref_now);
        check(vref_now - vref_middle < HOLD_BAND && vref_middle - vref_now < HOLD_BAND,
              $sformatf("VREF %.4f V after reset, %.4f V at code 0 before", vref_now, vref_middle));
        load = 1'b1;
        code = 5'd7;
        repeat (4) @(posedge clk);
        #1.0;
        check(trim === 5'd0, $sformatf("TRIM %b loaded during reset", trim));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("trimreg_tb done");
        $finish;
    end

endmodule
