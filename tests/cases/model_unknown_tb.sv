`timescale 1ns/1ps

// An unknown TRIM bit makes VREF NaN, and a known code brings it back.
module model_unknown_tb;

  real vdd = 3.3;
  real vddd = 1.2;
  real temp = 27.0;
  logic [4:0] trim = 5'd0;
  real vref;

  ninvref_model #(.STEP_NS(100.0), .DELAY_NS(1000.0), .TAU_NS(1000.0))
    dut (.VDD(vdd), .VDDD(vddd), .TEMP(temp), .TRIM(trim), .VREF(vref));

  initial begin
    #50000;
    $display("known %.6f", vref);
    trim = 5'b0x000;
    #1000;
    $display("unknown %.6f %0d", vref, vref != vref);
    vddd = 0.0;
    #50000;
    $display("unpowered %.6f", vref);
    vddd = 1.2;
    trim = 5'bz0000;
    #1000;
    $display("floating %.6f %0d", vref, vref != vref);
    trim = 5'd0;
    #50000;
    $display("restored %.6f", vref);
    $finish;
  end

endmodule
