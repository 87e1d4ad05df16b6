// Switching activity of the routed logic through reset, calibration and the ramp, for power.
`timescale 1ns/1ps

module power_tb;

  localparam real R0          = 1.65;    // typical radix of the RC halves
  localparam real ATTENUATION = 0.9;     // differential loss over T_del
  localparam int  TIME_OUT    = 4000;    // cycles; calibration and ramp take about 1,900

  // CLOCK, RESET AND POWER-DOWN
  // as the whole-macro bench drives them: first rising edge at 0.5 us, reset released at 4 us
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic cmp = 1'b0;

  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  initial #4002 rst_n = 1'b1;

  // LOGIC AND CODE SEQUENCE
  // the stimulus of the whole-macro bench, around the routed netlist of yucca_logic
  logic [41:0] out;

  cal_cosim stim (
    .in  ({cmp, pd, rst_n, clk}),
    .out (out)
  );

  logic bit_p, bit_n, drv_en, conv, keep, az, latch, busy, ramp, done;

  assign bit_p  = out[0];
  assign bit_n  = out[1];
  assign drv_en = out[2];
  assign conv   = out[3];
  assign keep   = out[4];
  assign az     = out[5];
  assign latch  = out[6];
  assign busy   = out[7];
  assign ramp   = out[10];
  assign done   = out[41];

  // RELAXATION MODEL
  // each half relaxes v <- v/r0 + (1 - 1/r0)(+-1) once a bit cycle from 0 after Init; the conv
  // fall samples the attenuated difference, which the loads hold until the next sample
  real v_p = 0.0;
  real v_n = 0.0;
  real held = 0.0;
  real stored = 0.0;
  logic conv_before = 1'b0;

  always @(negedge clk) begin
    if (conv === 1'b1 && drv_en !== 1'b1) begin
      v_p = 0.0;
      v_n = 0.0;
    end
    if (drv_en === 1'b1) begin
      v_p = v_p / R0 + (1.0 - 1.0 / R0) * (bit_p === 1'b1 ? 1.0 : -1.0);
      v_n = v_n / R0 + (1.0 - 1.0 / R0) * (bit_n === 1'b1 ? 1.0 : -1.0);
    end
    if (keep === 1'b1) held = 0.0;
    if (conv_before && conv === 1'b0) held = ATTENUATION * (v_p - v_n);

    if (az === 1'b1) stored = held;
    if (latch === 1'b1) cmp <= held > stored;
    conv_before = conv === 1'b1;
  end

  // WINDOWS
  // +window=calibration dumps from busy rising to busy falling, +window=ramp from the first ramp
  // code to the bench's end; the VCD holds the routed netlist's nets alone
  string window;
  string dump_file;
  int    cycles = 0;
  logic  dumping = 1'b0;

  initial begin
    if (!$value$plusargs("window=%s", window)) $fatal(1, "no +window=calibration|ramp");
    if (window != "calibration" && window != "ramp") $fatal(1, "unknown window %s", window);
    if (!$value$plusargs("vcd=%s", dump_file)) $fatal(1, "no +vcd=FILE");
  end

  always @(negedge clk) begin
    cycles++;
    if (cycles > TIME_OUT) $fatal(1, "time-out in window %s after %0d cycles", window, cycles);
    if (rst_n && ^{busy, ramp, done} === 1'bx) $fatal(1, "unknown control output at %0t ns", $time);

    if (!dumping && (window == "calibration" ? busy : ramp) === 1'b1) begin
      dumping = 1'b1;
      $display("window_start_us = %.3f", $realtime / 1000.0);
      $dumpfile(dump_file);
      $dumpvars(0, power_tb.stim.core);
    end else if (dumping && (window == "calibration" ? busy === 1'b0 : done === 1'b1)) begin
      $display("window_end_us = %.3f", $realtime / 1000.0);
      $display("radix_out = %0d", out[35:22]);
      $display("m_out = %0d", out[40:36]);
      $finish(0);
    end
  end

endmodule
