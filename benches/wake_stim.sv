module wake_cosim (
  input  logic [3:0]  in,   // {cmp, pd, rst_n, clk}, clk = in[0]
  output logic [27:0] out   // {radix_out, m_out, cal_done, busy, latch, az, keep, conv, drv_en, bit_n, bit_p}
);

  // The logic calibrates after reset, as on a die. Code 1023 is loaded once the search has started,
  // so that it is converted as soon as the gain is corrected; code 0 at cycle SECOND, after the deck's
  // first wake.
  localparam int SECOND = 1012;

  logic clk;
  logic rst_n;
  logic pd;
  logic cmp;

  assign clk   = in[0];
  assign rst_n = in[1];
  assign pd    = in[2];
  assign cmp   = in[3];

  logic [9:0] code;
  logic       load;
  logic       busy;
  logic       first_done;

  yucca_logic core (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd         (pd),
    .cal        (1'b0),
    .code       (code),
    .load       (load),
    .radix_in   (14'd0),
    .radix_load (1'b0),
    .cmp        (cmp),
    .bit_p      (out[0]),
    .bit_n      (out[1]),
    .drv_en     (out[2]),
    .conv       (out[3]),
    .keep       (out[4]),
    .az         (out[5]),
    .latch      (out[6]),
    .busy       (busy),
    .cal_done   (out[8]),
    .m_out      (out[13:9]),
    .radix_out  (out[27:14])
  );

  assign out[7] = busy;

  // STIMULUS
  // cycles count rising edges from reset release
  logic [10:0] cycle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= '0;
      code       <= 10'd512;
      load       <= 1'b0;
      first_done <= 1'b0;
    end else begin
      if (cycle != 11'h7ff) cycle <= cycle + 1'b1;
      load <= 1'b0;

      if (busy && !first_done) begin
        code       <= 10'd1023;
        load       <= 1'b1;
        first_done <= 1'b1;
      end
      if (cycle == 11'(SECOND - 1)) begin
        code <= 10'd0;
        load <= 1'b1;
      end
    end
  end

endmodule
