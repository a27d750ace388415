`timescale 1ns / 1ps

module analog_side #(
    parameter int OK_DELAY_NS = 300,
    parameter int FLAG_CODE = 50
) (
    input  logic       arm,
    input  logic       sink_en,
    input  logic [6:0] code,
    input  logic       sink_dead,
    input  logic       flag_stuck_high,
    input  logic       sink_stays_high,
    input  logic       ok_lo_stuck_low,
    input  logic       ok_hi_stuck_high,
    input  logic [1:0] awake_disarmed,
    input  logic [2:0] upset,
    input  int         recovery_lo_ns,
    input  int         recovery_hi_ns,
    input  int         flag_delay_ns,
    output logic       ok_lo,
    output logic       ok_hi,
    output logic       load_flag
);

  // load above 5 mA, in sink steps of 100 uA
  logic high_code, stepped, heavy;
  assign high_code = code > 7'(FLAG_CODE);
  always @(posedge high_code) stepped <= sink_stays_high;
  always @(negedge sink_stays_high) stepped <= 1'b0;
  assign heavy = sink_en && (high_code || stepped) && !sink_dead;

  // vout below its window after the step up, above it after the step down
  logic under = 1'b0;
  logic over = 1'b0;
  always @(posedge heavy) begin
    under <= 1'b1;
    under <= #(recovery_lo_ns) 1'b0;
  end
  always @(negedge heavy) begin
    over <= 1'b1;
    over <= #(recovery_hi_ns) 1'b0;
  end

  // window comparators
  assign #(OK_DELAY_NS) ok_lo = !ok_lo_stuck_low && (arm || awake_disarmed[0]) && !under && !upset[0];
  assign #(OK_DELAY_NS) ok_hi = ok_hi_stuck_high || (arm || awake_disarmed[1]) && !over && !upset[1];

  // pass-device replica, with a transport delay
  logic flag_now;
  assign flag_now = (heavy || flag_stuck_high) ^ upset[2];
  always @(flag_now) load_flag <= #(flag_delay_ns) flag_now;

endmodule
