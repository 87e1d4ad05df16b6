module hold_cosim (
  input  logic [3:0] in,   // {cmp, pd, rst_n, clk}, clk = in[0]
  output logic [7:0] out   // {busy, latch, az, keep, conv, drv_en, bit_n, bit_p}, bit_p = out[0]
);

  localparam logic [13:0] RADIX  = 14'd6758;  // 1.65 in Q2.12
  localparam int          FIRST  = 3;          // cycle of the radix and code 1023 loads

  logic clk;
  logic rst_n;
  logic pd;
  logic cmp;

  assign clk   = in[0];
  assign rst_n = in[1];
  assign pd    = in[2];
  assign cmp   = in[3];

  logic [9:0]  code;
  logic        load;
  logic        radix_load;
  logic        cal_done;
  logic [13:0] radix_out;
  logic [4:0]  m_out;

  yucca_logic core (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd         (pd),
    .cal        (1'b0),
    .code       (code),
    .load       (load),
    .radix_in   (RADIX),
    .radix_load (radix_load),
    .cmp        (cmp),
    .bit_p      (out[0]),
    .bit_n      (out[1]),
    .drv_en     (out[2]),
    .conv       (out[3]),
    .keep       (out[4]),
    .az         (out[5]),
    .latch      (out[6]),
    .busy       (out[7]),
    .cal_done   (cal_done),
    .radix_out  (radix_out),
    .m_out      (m_out)
  );

  // STIMULUS
  // Cycles count rising edges from reset release. The logic's reset synchroniser holds it
  // through the first two, so the first loads wait for cycle 3.
  logic [8:0] cycle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= '0;
      code       <= 10'd512;
      load       <= 1'b0;
      radix_load <= 1'b0;
    end else begin
      if (cycle != 9'h1ff) cycle <= cycle + 1'b1;
      load       <= 1'b0;
      radix_load <= 1'b0;

      if (cycle == 9'(FIRST - 1)) begin
        code       <= 10'd1023;
        load       <= 1'b1;
        radix_load <= 1'b1;
      end
    end
  end

endmodule
