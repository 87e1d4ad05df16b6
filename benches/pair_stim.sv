module pair_cosim (
  input  logic [17:0] in,   // {radix_in, cmp, pd, rst_n, clk}, clk = in[0]
  output logic [40:0] out   // bit_p = out[0], see OUTPUTS
);

  // The radix comes from the bench's inputs and is loaded through radix_load, which cancels the
  // calibration after reset; the logic derives M and the gain from it. Then codes 0 and 1023 and
  // the calibration pair A, B = A + 1 are held and marked, as in cal_cosim.
  localparam int FIRST   = 3;  // cycle of the radix load: reset's synchroniser holds the first two
  localparam int SETTLE  = 6;  // cycles from conv falling to mark
  // The next code is loaded as a frame ends: the logic translates it for M cycles (14 or more)
  // before its frame opens the output switches, so the loads still hold the last code at the mark.
  localparam int RETRIES = 3;

  logic        clk;
  logic        rst_n;
  logic        pd;
  logic        cmp;
  logic [13:0] radix_in;

  assign clk      = in[0];
  assign rst_n    = in[1];
  assign pd       = in[2];
  assign cmp      = in[3];
  assign radix_in = in[17:4];

  logic [9:0]  code;
  logic        load;
  logic        radix_load;
  logic        bit_p, bit_n, drv_en, conv, keep, az, latch, busy, cal_done;
  logic [13:0] radix_out;
  logic [4:0]  m_out;

  yucca_logic core (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd         (pd),
    .cal        (1'b0),
    .code       (code),
    .load       (load),
    .radix_in   (radix_in),
    .radix_load (radix_load),
    .cmp        (cmp),
    .bit_p      (bit_p),
    .bit_n      (bit_n),
    .drv_en     (drv_en),
    .conv       (conv),
    .keep       (keep),
    .az         (az),
    .latch      (latch),
    .busy       (busy),
    .cal_done   (cal_done),
    .radix_out  (radix_out),
    .m_out      (m_out)
  );

  // STIMULUS
  typedef enum logic [2:0] {
    LOAD_RADIX, WAIT_RADIX, LOAD, WAIT_OLD_FRAME, WAIT_START, WAIT_END, DONE
  } phase_t;

  // codes 0 and 1023, the checks of kB and kA, then the marked kA and kB
  typedef enum logic [2:0] {CODE_0, CODE_1023, CHECK_B, CHECK_A, MEASURE_A, MEASURE_B} job_t;

  phase_t     phase;
  job_t       job;
  logic [1:0] cycle;
  logic [3:0] settle;
  logic [1:0] retries;
  logic       top_bit;
  logic       with_mark;
  logic       mark;
  logic       pair_ok;
  logic       done;        // the last mark has passed: the bench may stop
  logic [9:0] kb;

  // least 10-bit code whose 12-bit code reaches the top weight G r^(M-1), as cal_cosim picks it
  function automatic logic [9:0] pair_code(input logic [13:0] radix, input logic [4:0] steps);
    real r;
    real top;
    real code_b;
    r      = real'(radix) / 4096.0;
    top    = 4096.0 * (r - 1.0) / (r ** real'(steps) - 1.0) * r ** real'(steps - 5'd1);
    code_b = $ceil(top / 4.0);
    if (code_b < 1.0) code_b = 1.0;
    if (code_b > 1023.0) code_b = 1023.0;
    pair_code = 10'($rtoi(code_b));
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= LOAD_RADIX;
      job        <= CODE_0;
      cycle      <= '0;
      settle     <= '0;
      retries    <= '0;
      top_bit    <= 1'b0;
      with_mark  <= 1'b0;
      mark       <= 1'b0;
      pair_ok    <= 1'b0;
      done       <= 1'b0;
      kb         <= '0;
      code       <= 10'd512;
      load       <= 1'b0;
      radix_load <= 1'b0;
    end else begin
      mark       <= 1'b0;
      load       <= 1'b0;
      radix_load <= 1'b0;

      // MARK
      // mark rises SETTLE cycles after the conv fall of a marked frame
      if (settle != '0) begin
        settle <= settle - 1'b1;
        if (settle == 4'd1) mark <= 1'b1;
      end

      case (phase)
        LOAD_RADIX: begin
          cycle <= cycle + 1'b1;
          if (cycle == 2'(FIRST - 1)) begin
            radix_load <= 1'b1;
            phase      <= WAIT_RADIX;
          end
        end

        // cal_done rises once the logic has derived M and the gain from the loaded radix
        WAIT_RADIX: if (cal_done && !busy && !radix_load) phase <= LOAD;

        LOAD: begin
          case (job)
            CODE_0:    code <= 10'd0;
            CODE_1023: code <= 10'd1023;
            CHECK_B:   code <= kb;
            MEASURE_B: code <= kb;
            default:   code <= kb - 1'b1;
          endcase
          with_mark <= job == CODE_0 || job == CODE_1023 || job == MEASURE_A || job == MEASURE_B;
          load      <= 1'b1;
          phase     <= WAIT_OLD_FRAME;
        end

        // a frame already running when the code was loaded converts the previous code
        WAIT_OLD_FRAME: if (!conv) phase <= WAIT_START;
        WAIT_START:     if (conv) phase <= WAIT_END;

        WAIT_END: begin
          if (drv_en) top_bit <= bit_p;
          if (!conv) begin
            if (with_mark) settle <= 4'(SETTLE - 1);
            phase <= LOAD;

            case (job)
              CODE_0: job <= CODE_1023;
              CODE_1023: begin
                job <= CHECK_B;
                kb  <= pair_code(radix_out, m_out);
              end
              CHECK_B: begin
                if (top_bit) begin
                  job <= CHECK_A;
                end else if (retries == 2'(RETRIES)) begin
                  job <= MEASURE_A;
                end else begin
                  kb      <= kb + 1'b1;
                  retries <= retries + 1'b1;
                end
              end
              // a confirmed kA is already held, so its check frame is also its measurement
              CHECK_A: begin
                if (!top_bit) begin
                  job      <= MEASURE_B;
                  pair_ok  <= 1'b1;
                  settle   <= 4'(SETTLE - 1);
                end else if (retries == 2'(RETRIES)) begin
                  job <= MEASURE_A;
                end else begin
                  job     <= CHECK_B;
                  kb      <= kb - 1'b1;
                  retries <= retries + 1'b1;
                end
              end
              MEASURE_A: job <= MEASURE_B;
              default:   phase <= DONE;
            endcase
          end
        end

        // the bench may stop once the last mark has fallen
        default: if (settle == '0 && !mark) done <= 1'b1;
      endcase
    end
  end

  // OUTPUTS
  // {done, m_out, radix_out, kb, pair_ok, mark, cal_done, busy, latch, az, keep, conv, drv_en, bit_n, bit_p}
  assign out = {done, m_out, radix_out, kb, pair_ok, mark, cal_done, busy, latch, az, keep, conv, drv_en,
                bit_n, bit_p};

endmodule
