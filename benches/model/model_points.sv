`timescale 1ns/1ps

// Drives ninvref_model through a list of points and writes VREF at the end of each.
// Each input line is: wait_ns temp vdd vddd code. The model's parameters come from
// model_parameters.svh, which the caller writes in its own folder.
module model_points;

  real vdd = 0.0;
  real vddd = 0.0;
  real temp = 27.0;
  logic [4:0] trim = 5'd0;
  real vref;

  ninvref_model dut (.VDD(vdd), .VDDD(vddd), .TEMP(temp), .TRIM(trim), .VREF(vref));

  `include "model_parameters.svh"

  string points_path;
  string out_path;
  integer points;
  integer out;
  integer fields;
  integer count;
  integer code;
  real wait_ns;

  initial begin
    if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("model_points: +points=FILE and +out=FILE are required");
      $fatal(1);
    end
    points = $fopen(points_path, "r");
    if (points == 0) begin
      $display("model_points: cannot read %s", points_path);
      $fatal(1);
    end
    out = $fopen(out_path, "w");
    if (out == 0) begin
      $display("model_points: cannot write %s", out_path);
      $fatal(1);
    end

    count = 0;
    while (!$feof(points)) begin
      fields = $fscanf(points, "%f %f %f %f %d\n", wait_ns, temp, vdd, vddd, code);
      if (fields != 5) begin
        if (!$feof(points) || fields > 0) begin
          $display("model_points: line %0d of %s is garbled", count + 1, points_path);
          $fatal(1);
        end
      end else begin
        if (code < -16 || code > 15) begin
          $display("model_points: code %0d on line %0d is out of range", code, count + 1);
          $fatal(1);
        end
        trim = code[4:0];
        #(wait_ns);
        $fdisplay(out, "%.3f %.3f %.4f %.4f %0d %.9f", wait_ns, temp, vdd, vddd, code, vref);
        count = count + 1;
      end
    end
    $fclose(points);
    $fclose(out);
    $display("model_points: %0d points", count);
    $finish;
  end

endmodule
