// Reset test: yucca_logic in Icarus through power-up and reset; prints the count of output bits
// left at x or z in the cycles after the release (the specification's reset test), names on stderr.
`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int CHECK_CYCLES = 16;   // after release, each one checked
  localparam int OUTPUT_BITS  = 28;

  // CLOCK AND INPUTS
  // every input is driven from time 0, the reset low with the clock running
  logic clk = 1'b0;
  always #500 clk = !clk;

  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        cal = 1'b0;
  logic [9:0]  code = 10'd512;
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

  // OUTPUT BITS
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  assign outputs = {radix_out, m_out, cal_done, busy, latch, az, keep, conv, drv_en, bit_n, bit_p};

  function automatic string bit_name(input int index);
    string single [9] = '{"bit_p", "bit_n", "drv_en", "conv", "keep", "az", "latch", "busy", "cal_done"};
    if (index < 9)  return single[index];
    if (index < 14) return $sformatf("m_out[%0d]", index - 9);
    return $sformatf("radix_out[%0d]", index - 14);
  endfunction

  // RESET AND CHECKS
  // the release falls between rising edges, as a pad's would
  int count;

  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    repeat (CHECK_CYCLES) begin
      @(negedge clk);
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (unknown[i]) begin
        count++;
        $fdisplay(32'h8000_0002, "unknown after reset: %s", bit_name(i));
      end
    end
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
