`timescale 1ns/1ps

// Real-number model of the ninvref bandgap. VREF is the base-emitter voltage of
// Q3 plus the R2 string's share of the PTAT drop over R3, plus a small supply
// term, and it follows that value with one time constant once the supply is up.
// The trim pins pick the tap, and they read as code 0 (TAP16) while VDDD is low.
module ninvref_model #(
  // Defaults are the plan's design values where it gives one, never fitted
  // ones. The model bench fits every one to block simulations and overrides them.
  parameter real VG0 = 1.056,            // V, EA of the npn13G2
  parameter real VBE0 = 0.70,            // V, VBE3 at 27 C
  parameter real XTI = 2.30,             // XIS of the npn13G2
  parameter real NF = 1.018,
  parameter real TNF = 1.5e-4,           // 1/K
  parameter real R2BASE_OVER_R3 = 4.44,  // R2 at TAP16 of 6.2 R3, less 16 steps
  parameter real RSTEP_OVER_R3 = 0.110,  // 1.2 kOhm over 10.9 kOhm, 6 mV at 5 uA
  parameter real LINE = 0.0,             // V/V about VDD_NOMINAL at 27 C, no plan value
  parameter real LINE_TC = 0.0,          // V/V per K, no plan value
  parameter real VDD_NOMINAL = 3.3,      // V
  parameter real VSTART = 2.3,           // V
  parameter real VDDD_ON = 0.6,          // V, shifter input threshold, no plan value
  // The plan gives no start-up timing, so these are round values well inside
  // the specification's 50 us.
  parameter real DELAY_NS = 5000.0,
  parameter real TAU_NS = 2000.0,
  parameter real STEP_NS = 10.0
) (
  input  real       VDD,
  input  real       VDDD,
  input  real       TEMP,
  input  wire [4:0] TRIM,
  output real       VREF
);

  // constants
  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam real CELSIUS_ZERO = 273.15;
  localparam real T0 = 300.15;                          // 27 C
  localparam real LN8 = 2.0794415416798357;             // 2 Q1 units against 16 Q2

  function automatic real thermal_voltage(input real kelvin);
    return BOLTZMANN_OVER_Q * kelvin;
  endfunction

  // Q3 at a near-PTAT collector current. XTI here absorbs the current's own
  // departure from PTAT, so it is a fitted figure, not the device's.
  function automatic real vbe3(input real kelvin);
    return VG0 - (VG0 - VBE0) * kelvin / T0 - (XTI - 1.0) * thermal_voltage(kelvin) * $ln(kelvin / T0);
  endfunction

  function automatic real emission(input real celsius);
    return NF * (1.0 + TNF * (celsius - 27.0));
  endfunction

  function automatic real r2_over_r3(input integer index);
    return R2BASE_OVER_R3 + index * RSTEP_OVER_R3;
  endfunction

  // trim code
  // An unknown TRIM bit must never pass for a code, so VREF reads NaN until
  // the pins are known again. Without VDDD the pins do not matter.
  integer code;
  integer tap;
  bit code_known;
  always_comb begin
    code_known = 1'b1;
    if (VDDD < VDDD_ON)
      code = 0;
    else if ($isunknown(TRIM)) begin
      code_known = 1'b0;
      code = 0;
    end else
      code = int'($signed(TRIM));
    tap = code + 16;
  end

  // settled output
  function automatic real settled(input real celsius, input real supply, input integer index);
    real kelvin;
    kelvin = celsius + CELSIUS_ZERO;
    return vbe3(kelvin)
         + r2_over_r3(index) * emission(celsius) * thermal_voltage(kelvin) * LN8
         + (LINE + LINE_TC * (celsius - 27.0)) * (supply - VDD_NOMINAL);
  endfunction

  // start-up and settling
  // The first-order step is taken exactly for a target that holds over the
  // step, so STEP_NS only sets how finely the approach is sampled.
  real level;
  real up_since;
  bit  supply_up;
  initial begin
    supply_up = 1'b0;
    up_since = 0.0;
    level = 0.0;
    VREF = 0.0;
  end

  always #(STEP_NS) begin
    if (VDD < VSTART) begin
      supply_up = 1'b0;
      level = 0.0;
    end else begin
      if (!supply_up) begin
        supply_up = 1'b1;
        up_since = $realtime;
      end
      if (code_known && $realtime - up_since >= DELAY_NS)
        level = level + (settled(TEMP, VDD, tap) - level) * (1.0 - $exp(-STEP_NS / TAU_NS));
    end
    VREF = code_known ? level : $sqrt(-1.0);
  end

endmodule
