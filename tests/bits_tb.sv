// Bit dump of the logic (make bits-dump): the frame that yucca_logic drives for every 10-bit code at
// a few loaded radices, and the radix and M that its own calibration finds against an ideal
// behavioural DAC at a few r0. Writes the file named by +out=PATH; stops with $fatal when a frame,
// a radix load or a calibration does not come as the logic's interface says.
`timescale 1ns/1ps

module bits_tb;

  localparam real ATTENUATION = 0.9;   // differential loss over T_del, as in benches/logic_tb.sv
  localparam int  SEARCH_BITS = 22;    // bits of a search frame

  // radices loaded through radix_in (Q2.12): 1.47, 1.55, 1.65, 1.80, 1.97
  localparam int LOADS = 5;
  int  loaded [LOADS] = '{6021, 6349, 6758, 7373, 8069};

  // r0 of the behavioural DAC for the logic's own search
  localparam int SEARCHES = 5;
  real searched [SEARCHES] = '{1.47, 1.55, 1.65, 1.80, 1.97};

  // CLOCK AND PORTS
  logic clk = 1'b0;
  always #500 clk = !clk;

  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        cal = 1'b0;
  logic [9:0]  code = '0;
  logic        load = 1'b0;
  logic [13:0] radix_in = '0;
  logic        radix_load = 1'b0;
  logic        cmp = 1'b0;
  logic        bit_p, bit_n, drv_en, conv, keep, az, latch, busy, cal_done;
  logic [13:0] radix_out;
  logic [4:0]  m_out;

  yucca_logic dut (
    .clk, .rst_n, .pd, .cal, .code, .load, .radix_in, .radix_load, .cmp,
    .bit_p, .bit_n, .drv_en, .conv, .keep, .az, .latch, .busy, .cal_done,
    .radix_out, .m_out
  );

  // RELAXATION MODEL
  // Each half relaxes v <- v/r0 + (1 - 1/r0)(+-1) once a bit cycle from 0 after Init. The conv fall
  // samples the attenuated difference, which the loads hold until the next sample; the comparator
  // stores the held value under az and compares the next one with it under latch.
  real r0 = 2.0;
  real v_p = 0.0;
  real v_n = 0.0;
  real held = 0.0;
  real stored = 0.0;
  logic conv_before = 1'b0;

  always @(negedge clk) begin
    if (conv && !drv_en) begin
      v_p = 0.0;
      v_n = 0.0;
    end
    if (drv_en) begin
      v_p = v_p / r0 + (1.0 - 1.0 / r0) * (bit_p ? 1.0 : -1.0);
      v_n = v_n / r0 + (1.0 - 1.0 / r0) * (bit_n ? 1.0 : -1.0);
    end
    if (keep) held = 0.0;
    if (conv_before && !conv) held = ATTENUATION * (v_p - v_n);
    if (pd) held = 0.0;

    if (az) stored = held;
    if (latch) cmp <= held > stored;
    if (pd) cmp <= 1'b0;
    conv_before = conv;
  end

  // FRAME RECORDER
  // bit_p of each drive cycle, first cycle first, read at the falling edge as the model reads it
  string stream = "";
  int    stream_length = 0;
  logic  bad_complement = 1'b0;

  always @(negedge clk) begin
    if (conv && !drv_en && stream_length == 0) stream = "";
    if (drv_en) begin
      stream = {stream, bit_p ? "1" : "0"};
      stream_length++;
      if (bit_n != !bit_p) bad_complement = 1'b1;
    end
    if (!conv) stream_length = 0;
  end

  // HELPERS
  int out_file;

  // one cycle: inputs change 1 ns after the rising edge
  task automatic tick(input int n = 1);
    repeat (n) begin
      @(posedge clk);
      #1;
    end
  endtask

  // the outputs waited for, by name (Icarus passes no module output by reference)
  typedef enum {CONV, BUSY, CAL_DONE} watched_t;

  function automatic logic level_of(input watched_t which);
    case (which)
      CONV:    return conv;
      BUSY:    return busy;
      default: return cal_done;
    endcase
  endfunction

  task automatic wait_for(input string what, input watched_t which, input logic level, input int limit);
    int n = 0;
    while (level_of(which) !== level && n < limit) begin
      tick();
      n++;
    end
    if (level_of(which) !== level) $fatal(1, "bits_tb: timed out waiting for %s", what);
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    pd = 1'b0;
    cal = 1'b0;
    load = 1'b0;
    radix_load = 1'b0;
    tick(3);
    rst_n = 1'b1;
  endtask

  // converts one code; returns the frame's bits, as many as the frame has drive cycles
  task automatic convert(input int value, output string bits);
    code = 10'(value);
    load = 1'b1;
    tick();
    load = 1'b0;
    wait_for("the old frame's end", CONV, 1'b0, 40);
    wait_for("the frame after a load", CONV, 1'b1, 80);
    wait_for("the frame's end", CONV, 1'b0, 40);
    @(negedge clk);
    bits = stream;
  endtask

  // DUMP AT A LOADED RADIX
  task automatic dump_radix(input int radix);
    string bits;
    reset_logic();
    tick(2);
    radix_in = 14'(radix);
    radix_load = 1'b1;
    tick();
    radix_load = 1'b0;
    wait_for("cal_done after the radix load", CAL_DONE, 1'b1, 300);
    if (busy) $fatal(1, "bits_tb: a loaded radix %0d started a calibration", radix);
    if (int'(radix_out) != radix)
      $fatal(1, "bits_tb: radix %0d loaded, %0d in use", radix, radix_out);
    $fdisplay(out_file, "radix %0d m %0d", radix, m_out);
    for (int c = 0; c < 1024; c++) begin
      convert(c, bits);
      if (bits.len() != int'(m_out))
        $fatal(1, "bits_tb: code %0d at radix %0d: %0d bits in the frame, M = %0d", c, radix,
               bits.len(), m_out);
      if (busy) $fatal(1, "bits_tb: calibration during the dump at radix %0d", radix);
      $fdisplay(out_file, "%0d %s", c, bits);
    end
  endtask

  // THE LOGIC'S OWN SEARCH
  task automatic search(input real radix);
    int n = 0;
    r0 = radix;
    reset_logic();
    wait_for("the calibration after reset", BUSY, 1'b1, 100);
    while (busy && n < 2000) begin
      tick();
      n++;
    end
    if (busy) $fatal(1, "bits_tb: calibration at r0 %.2f still running after %0d cycles", radix, n);
    wait_for("cal_done after the calibration", CAL_DONE, 1'b1, 200);
    $fdisplay(out_file, "search %.2f %0d %0d", radix, radix_out, m_out);
  endtask

  // RUN
  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "bits_tb: no +out=PATH");
    out_file = $fopen(path, "w");
    if (out_file == 0) $fatal(1, "bits_tb: cannot write %s", path);

    $fdisplay(out_file, "# generated by tests/bits_tb.sv (make bits-dump) from rtl/yucca_logic.sv; do not edit");
    $fdisplay(out_file, "# radix <RADIX_CODE> m <M>: a radix loaded through radix_in (Q2.12), then per code");
    $fdisplay(out_file, "# <code10> <bits>: bit_p as the logic drives it in the frame, first cycle first");
    $fdisplay(out_file, "# search <r0> <RADIX_CODE found> <M found>: the logic's calibration against an ideal");
    $fdisplay(out_file, "# relaxation DAC (attenuation %.2f over T_del, no comparator error)", ATTENUATION);

    for (int i = 0; i < LOADS; i++) dump_radix(loaded[i]);
    for (int i = 0; i < SEARCHES; i++) search(searched[i]);
    if (bad_complement) $fatal(1, "bits_tb: bit_n was not the complement of bit_p while drv_en");

    $fclose(out_file);
    $finish;
  end

endmodule
