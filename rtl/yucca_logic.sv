// Relaxation DAC control: radix search, gain correction, radix translation and frame sequencing.
module yucca_logic #(
  parameter int REFRESH_PERIOD = 512  // cycles, frame start to frame start
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        cal,
  input  logic [9:0]  code,
  input  logic        load,
  input  logic [13:0] radix_in,
  input  logic        radix_load,
  input  logic        cmp,
  output logic        bit_p,
  output logic        bit_n,
  output logic        drv_en,
  output logic        conv,
  output logic        keep,
  output logic        az,
  output logic        latch,
  output logic        busy,
  output logic        cal_done,
  output logic [13:0] radix_out,
  output logic [4:0]  m_out
);

  // FORMATS
  // r = radix / 2^12 (Q2.12), q = 1/r (Q0.20), weights and residues Q12.12
  localparam int RADIX_BITS   = 14;
  localparam int Q_BITS       = 20;
  localparam int WEIGHT_BITS  = 24;
  localparam int STEPS        = 22;  // bits of a search frame, and the most in use
  localparam int SEARCH_STEPS = 12;
  localparam int AZ_DELAY     = 3;   // cycles from conv falling
  localparam int AZ_CYCLES    = 3;
  localparam int RELEASE      = 3;   // cycles from az falling to frame B, see HOLD_A
  localparam int LATCH_DELAY  = 4;   // cycles from conv falling
  localparam int WAKE_DELAY   = 2;   // cycles from pd seen low to the wake frame
  localparam int REFRESH_BITS = $clog2(REFRESH_PERIOD);

  localparam logic [RADIX_BITS-1:0]  RADIX_ONE = 14'd4096;
  localparam logic [RADIX_BITS-1:0]  RADIX_TWO = 14'd8192;
  localparam logic [Q_BITS-1:0]      Q_HALF    = 20'h80000;

  // the search's first trial, r = 1.5, and its reciprocal
  localparam logic [RADIX_BITS-1:0]  RADIX_START = 14'd6144;
  localparam logic [Q_BITS-1:0]      Q_START     = 20'hAAAAA;

  // radix 2.0 after gain correction: M = 14, top weight 2^12 (1/2) / (1 - 2^-14)
  localparam logic [WEIGHT_BITS-1:0] TOP_TWO = 24'h800200;
  localparam logic [4:0]             M_TWO   = 5'd14;

  typedef enum logic [2:0] {
    IDLE, RECIPROCAL, CHAIN, GAIN, TRANSLATE, FRAME, HOLD_A, HOLD_B
  } state_t;

  typedef enum logic [1:0] {SOURCE_HELD, SOURCE_A, SOURCE_B} source_t;

  typedef enum logic [2:0] {AHEAD_IDLE, AHEAD_DIVIDE, AHEAD_UP, AHEAD_DOWN, AHEAD_DONE} ahead_t;

  // RESET AND POWER-DOWN SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       resetn;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign resetn = reset_sync[1];

  // pd is taken as high until it has been seen low, so nothing analog starts early
  logic [1:0] pd_sync;
  logic       pd_s;

  always_ff @(posedge clk or negedge resetn) begin
    if (!resetn) pd_sync <= 2'b11;
    else         pd_sync <= {pd_sync[0], pd};
  end

  assign pd_s = pd_sync[1];

  // REGISTERS
  state_t  state;
  source_t source;
  logic [4:0] count;
  logic [3:0] step;

  logic searching;     // comparator in use
  logic calibrating;   // searching, or correcting the gain of a search result
  logic calibrated;
  logic cal_pending;
  logic radix_pending;
  logic convert_pending;
  logic wake_pending;
  logic held_valid;
  logic fresh;         // no load since the held translation started
  logic cal_before;
  logic divide_start;
  logic gain_start;

  logic [3:0]              bias_count;
  logic [REFRESH_BITS-1:0] refresh_count;
  logic [9:0]              code_held;

  logic [RADIX_BITS-1:0]  radix_use;
  logic [Q_BITS-1:0]      q_use;
  logic [WEIGHT_BITS-1:0] top_use;
  logic [4:0]             m_use;

  logic [RADIX_BITS-1:0]  radix_work;
  logic [Q_BITS-1:0]      q_work;

  logic [WEIGHT_BITS-1:0] weight;
  logic [WEIGHT_BITS-1:0] residue_a;
  logic [WEIGHT_BITS-1:0] residue_b;
  logic [STEPS-1:0]       bits_held;
  logic [STEPS-1:0]       bits_a;
  logic [STEPS-1:0]       bits_b;

  // LOOKAHEAD
  // While a search step's frames run, the pairs of both possible next radices are translated, so the
  // next step's frames follow its decision with no translation between them.
  ahead_t                 ahead;
  logic [4:0]             ahead_count;
  logic [STEPS-1:0]       ahead_up_a;
  logic [STEPS-1:0]       ahead_up_b;
  logic [STEPS-1:0]       ahead_down_a;
  logic [STEPS-1:0]       ahead_down_b;
  logic                   decision;

  // SEARCH CANDIDATES
  // Successive approximation over [1, 2) in steps of 2^-12: the trial moves by half its interval,
  // and the last decision keeps the trial or the code below it. Both successors of r are inverted
  // while a step runs, so the next step needs no division.
  logic                  last_step;
  logic [RADIX_BITS-1:0] step_size;
  logic [RADIX_BITS-1:0] radix_up;
  logic [RADIX_BITS-1:0] radix_down;
  logic [RADIX_BITS-1:0] radix_next;
  logic [Q_BITS-1:0]     q_up;
  logic [Q_BITS-1:0]     q_down;
  logic [Q_BITS-1:0]     q_next;
  logic                  up_busy;
  logic                  down_busy;
  logic                  dividing;

  assign last_step  = step == 4'(SEARCH_STEPS);
  assign step_size  = last_step ? RADIX_BITS'(1) : RADIX_BITS'(1) << (4'(SEARCH_STEPS - 1) - step);
  assign radix_up   = last_step ? radix_work : radix_work + step_size;
  assign radix_down = radix_work - step_size;
  assign radix_next = decision ? radix_up : radix_down;
  assign q_next     = decision ? q_up : q_down;
  assign dividing   = divide_start || up_busy || down_busy;

  yucca_divider #(.WIDTH(RADIX_BITS), .QUOTIENT_BITS(Q_BITS)) divide_up (
    .clk         (clk),
    .rst_n       (resetn),
    .start       (divide_start),
    .numerator   (RADIX_ONE),
    .denominator (searching ? radix_up : radix_work),
    .quotient    (q_up),
    .busy        (up_busy)
  );

  yucca_divider #(.WIDTH(RADIX_BITS), .QUOTIENT_BITS(Q_BITS)) divide_down (
    .clk         (clk),
    .rst_n       (resetn),
    .start       (divide_start),
    .numerator   (RADIX_ONE),
    .denominator (radix_down),
    .quotient    (q_down),
    .busy        (down_busy)
  );

  // WEIGHT RECURRENCE
  // w(i-1) = w(i) q, rounded, from 2^12 q while searching and from top_use otherwise. The
  // product is formed as two 24 x 10 halves, which add up exactly, because a single 24 x 20
  // array stalls ABC in the stock flow's adder mapping.
  localparam int HALF = Q_BITS / 2;

  logic [Q_BITS-1:0]           q_engine;
  logic [WEIGHT_BITS+HALF-1:0] product_high;
  logic [WEIGHT_BITS+HALF-1:0] product_low;
  logic [WEIGHT_BITS+HALF:0]   product_sum;
  logic [WEIGHT_BITS-1:0]      weight_next;
  logic                        take_a;
  logic                        take_b;

  always_comb begin
    case (ahead)
      AHEAD_UP:   q_engine = q_up;
      AHEAD_DOWN: q_engine = q_down;
      default:    q_engine = (searching || state == CHAIN) ? q_work : q_use;
    endcase
  end

  assign product_high = weight * q_engine[Q_BITS-1:HALF];
  assign product_low  = weight * q_engine[HALF-1:0];
  assign product_sum  = {1'b0, product_high}
                      + (WEIGHT_BITS + HALF + 1)'((product_low + (WEIGHT_BITS + HALF)'(1 << (Q_BITS - 1))) >> HALF);
  assign weight_next  = WEIGHT_BITS'(product_sum >> HALF);
  assign take_a       = residue_a >= weight;
  assign take_b       = residue_b >= weight;

  // The pair is taken in 14-bit codes: B is the ceiling of the top search weight 2^14 q and A = B - 1,
  // so the pair straddles it. At the right radix V_B - V_A is one 14-bit LSB, where the search takes
  // its decision at zero: in 12-bit codes that step biased r by about two codes of 2^-12.
  function automatic logic [WEIGHT_BITS-1:0] residue_of_b(input logic [Q_BITS-1:0] q);
    logic [WEIGHT_BITS-1:0] ceiling;
    ceiling      = ({4'd0, q} + WEIGHT_BITS'(63)) >> 6;
    residue_of_b = ceiling << 10;
  endfunction

  function automatic logic [WEIGHT_BITS-1:0] residue_of_a(input logic [Q_BITS-1:0] q);
    residue_of_a = residue_of_b(q) - WEIGHT_BITS'(1024);
  endfunction

  // GAIN CORRECTION
  // The chain runs P(j) = 2^24 q^j and stops at the least M with G < 1/2, that is
  // 2^13 (P(M-1) - P(M)) + P(M) < 2^24. Then top = 2^24 (1 - q) / (1 - q^M).
  logic [WEIGHT_BITS-1:0] chain_difference;
  logic [WEIGHT_BITS:0]   chain_sum;
  logic                   chain_met;
  logic [WEIGHT_BITS:0]   gain_numerator;
  logic [WEIGHT_BITS:0]   gain_denominator;
  logic [WEIGHT_BITS-1:0] gain_quotient;
  logic                   gain_busy;

  assign chain_difference = residue_a - weight;
  assign chain_sum        = {1'b0, chain_difference[10:0], 13'd0} + {1'b0, weight};
  assign chain_met        = chain_difference[WEIGHT_BITS-1:11] == '0 && !chain_sum[WEIGHT_BITS];
  assign gain_numerator   = {(Q_BITS + 1)'(1 << Q_BITS) - {1'b0, q_work}, 4'd0};
  assign gain_denominator = (WEIGHT_BITS + 1)'(1 << WEIGHT_BITS) - {1'b0, weight};

  yucca_divider #(.WIDTH(WEIGHT_BITS + 1), .QUOTIENT_BITS(WEIGHT_BITS)) divide_gain (
    .clk         (clk),
    .rst_n       (resetn),
    .start       (gain_start),
    .numerator   (gain_numerator),
    .denominator (gain_denominator),
    .quotient    (gain_quotient),
    .busy        (gain_busy)
  );

  // FRAME SOURCE
  logic [4:0] frame_length;
  logic       frame_bit;

  assign frame_length = searching ? 5'(STEPS) : m_use;

  always_comb begin
    frame_bit = 1'b0;
    for (int i = 0; i < STEPS; i++) begin
      if (count == 5'(i)) begin
        case (source)
          SOURCE_A: frame_bit = bits_a[i];
          SOURCE_B: frame_bit = bits_b[i];
          default:  frame_bit = bits_held[i];
        endcase
      end
    end
  end

  // REQUESTS
  logic bias_ready;
  logic amplifier_ready;
  logic refresh_due;
  logic radix_accept;
  logic start_calibration;
  logic frame_due;

  assign bias_ready        = bias_count[3];
  // the amplifier's common-mode loop comes up a few us after its bias: a wake frame that closed the
  // reset and flip switches earlier would carry the summing nodes towards VDDA with its outputs
  assign amplifier_ready   = bias_ready || bias_count >= 4'(WAKE_DELAY);
  assign refresh_due       = refresh_count == REFRESH_BITS'(REFRESH_PERIOD - 1);
  assign radix_accept      = radix_load && !calibrating;
  assign start_calibration = cal_pending && !radix_load && !pd_s && bias_ready && !wake_pending;
  assign frame_due         = !pd_s && !load &&
                             (wake_pending ? amplifier_ready : convert_pending || refresh_due);

  // SEQUENCER
  always_ff @(posedge clk or negedge resetn) begin
    if (!resetn) begin
      state           <= IDLE;
      source          <= SOURCE_HELD;
      count           <= '0;
      step            <= '0;
      searching       <= 1'b0;
      calibrating     <= 1'b0;
      calibrated      <= 1'b0;
      cal_pending     <= 1'b1;
      radix_pending   <= 1'b0;
      convert_pending <= 1'b0;
      wake_pending    <= 1'b1;
      held_valid      <= 1'b0;
      fresh           <= 1'b0;
      cal_before      <= 1'b0;
      divide_start    <= 1'b0;
      gain_start      <= 1'b0;
      bias_count      <= '0;
      refresh_count   <= '0;
      code_held       <= 10'd512;
      radix_use       <= RADIX_TWO;
      q_use           <= Q_HALF;
      top_use         <= TOP_TWO;
      m_use           <= M_TWO;
      radix_work      <= RADIX_TWO;
      q_work          <= Q_HALF;
      weight          <= '0;
      residue_a       <= '0;
      residue_b       <= '0;
      bits_held       <= '0;
      bits_a          <= '0;
      bits_b          <= '0;
      ahead           <= AHEAD_IDLE;
      ahead_count     <= '0;
      ahead_up_a      <= '0;
      ahead_up_b      <= '0;
      ahead_down_a    <= '0;
      ahead_down_b    <= '0;
      decision        <= 1'b0;
      conv            <= 1'b0;
      drv_en          <= 1'b0;
      bit_p           <= 1'b0;
      bit_n           <= 1'b0;
      keep            <= 1'b0;
      az              <= 1'b0;
      latch           <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      gain_start   <= 1'b0;
      cal_before   <= cal;

      // COUNTERS
      if (pd_s)              bias_count <= '0;
      else if (!bias_ready)  bias_count <= bias_count + 1'b1;
      if (!refresh_due)      refresh_count <= refresh_count + 1'b1;

      // LOOKAHEAD TRANSLATION
      // the up candidate's pair, then the down candidate's, on the weight chain that TRANSLATE leaves
      // free during the frames
      case (ahead)
        AHEAD_DIVIDE: begin
          if (!dividing) begin
            ahead       <= AHEAD_UP;
            ahead_count <= 5'(STEPS);
            weight      <= {q_up, 4'd0};
            residue_a   <= residue_of_a(q_up);
            residue_b   <= residue_of_b(q_up);
          end
        end

        AHEAD_UP, AHEAD_DOWN: begin
          if (ahead == AHEAD_UP) begin
            ahead_up_a <= {ahead_up_a[STEPS-2:0], take_a};
            ahead_up_b <= {ahead_up_b[STEPS-2:0], take_b};
          end else begin
            ahead_down_a <= {ahead_down_a[STEPS-2:0], take_a};
            ahead_down_b <= {ahead_down_b[STEPS-2:0], take_b};
          end
          if (take_a) residue_a <= residue_a - weight;
          if (take_b) residue_b <= residue_b - weight;
          weight      <= weight_next;
          ahead_count <= ahead_count - 1'b1;

          if (ahead_count == 5'd1) begin
            if (ahead == AHEAD_UP) begin
              ahead       <= AHEAD_DOWN;
              ahead_count <= 5'(STEPS);
              weight      <= {q_down, 4'd0};
              residue_a   <= residue_of_a(q_down);
              residue_b   <= residue_of_b(q_down);
            end else begin
              ahead <= AHEAD_DONE;
            end
          end
        end

        default: ;
      endcase

      if (searching && pd_s) begin
        // ABORT SEARCH
        // radix_use was never touched, and cal_pending stays set for a rerun after wake
        ahead       <= AHEAD_IDLE;
        state       <= IDLE;
        searching   <= 1'b0;
        calibrating <= 1'b0;
        conv        <= 1'b0;
        drv_en      <= 1'b0;
        bit_p       <= 1'b0;
        bit_n       <= 1'b0;
        az          <= 1'b0;
        latch       <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (start_calibration) begin
              state         <= TRANSLATE;
              searching     <= 1'b1;
              calibrating   <= 1'b1;
              radix_pending <= 1'b0;
              radix_work    <= RADIX_START;
              q_work        <= Q_START;
              step          <= 4'd1;
              divide_start  <= 1'b1;
              weight        <= {Q_START, 4'd0};
              residue_a     <= residue_of_a(Q_START);
              residue_b     <= residue_of_b(Q_START);
              count         <= 5'(STEPS);
            end else if (radix_pending) begin
              state         <= RECIPROCAL;
              radix_pending <= 1'b0;
              divide_start  <= 1'b1;
            end else if (!held_valid) begin
              state     <= TRANSLATE;
              weight    <= top_use;
              residue_a <= {code_held, 14'd0};
              count     <= m_use;
              fresh     <= 1'b1;
            end else if (frame_due) begin
              state           <= FRAME;
              source          <= SOURCE_HELD;
              count           <= '0;
              conv            <= 1'b1;
              keep            <= wake_pending;
              wake_pending    <= 1'b0;
              convert_pending <= 1'b0;
              refresh_count   <= '0;
            end
          end

          RECIPROCAL: begin
            if (!dividing) begin
              state  <= CHAIN;
              q_work <= q_up;
              weight <= {q_up, 4'd0};
              count  <= 5'd1;
            end
          end

          CHAIN: begin
            if ((count >= 5'd2 && chain_met) || count == 5'(STEPS)) begin
              state      <= GAIN;
              gain_start <= 1'b1;
            end else begin
              residue_a <= weight;
              weight    <= weight_next;
              count     <= count + 1'b1;
            end
          end

          GAIN: begin
            if (!gain_start && !gain_busy) begin
              state           <= IDLE;
              radix_use       <= radix_work;
              q_use           <= q_work;
              top_use         <= gain_quotient;
              m_use           <= count;
              calibrated      <= 1'b1;
              calibrating     <= 1'b0;
              held_valid      <= 1'b0;
              convert_pending <= 1'b1;
            end
          end

          TRANSLATE: begin
            if (searching) begin
              bits_a <= {bits_a[STEPS-2:0], take_a};
              bits_b <= {bits_b[STEPS-2:0], take_b};
            end else begin
              bits_held <= {bits_held[STEPS-2:0], take_a};
            end
            if (take_a) residue_a <= residue_a - weight;
            if (take_b) residue_b <= residue_b - weight;
            weight <= weight_next;
            count  <= count - 1'b1;

            if (count == 5'd1) begin
              if (searching) begin
                state         <= FRAME;
                source        <= SOURCE_A;
                count         <= '0;
                conv          <= 1'b1;
                refresh_count <= '0;
                ahead         <= AHEAD_DIVIDE;
              end else begin
                state      <= IDLE;
                held_valid <= fresh;
              end
            end
          end

          FRAME: begin
            if (count < frame_length) begin
              drv_en <= 1'b1;
              bit_p  <= frame_bit;
              bit_n  <= !frame_bit;
              count  <= count + 1'b1;
            end else begin
              conv   <= 1'b0;
              drv_en <= 1'b0;
              bit_p  <= 1'b0;
              bit_n  <= 1'b0;
              keep   <= 1'b0;
              count  <= '0;
              case (source)
                SOURCE_A: state <= HOLD_A;
                SOURCE_B: state <= HOLD_B;
                default:  state <= IDLE;
              endcase
            end

            if (pd_s) begin
              state  <= IDLE;
              conv   <= 1'b0;
              drv_en <= 1'b0;
              bit_p  <= 1'b0;
              bit_n  <= 1'b0;
              keep   <= 1'b0;
            end
          end

          HOLD_A: begin
            count <= count + 1'b1;
            if (count == 5'(AZ_DELAY - 1))             az <= 1'b1;
            if (count == 5'(AZ_DELAY + AZ_CYCLES - 1)) az <= 1'b0;

            // The comparator's second stage keeps auto-zeroing for 1.4 to 2.9 us after az falls:
            // frame B, whose start opens the output switches and kicks the loads, waits for it.
            if (count == 5'(AZ_DELAY + AZ_CYCLES + RELEASE)) begin
              state         <= FRAME;
              source        <= SOURCE_B;
              count         <= '0;
              conv          <= 1'b1;
              refresh_count <= '0;
            end
          end

          HOLD_B: begin
            if (count <= 5'(LATCH_DELAY)) count <= count + 1'b1;
            if (count == 5'(LATCH_DELAY - 1)) latch <= 1'b1;
            if (count == 5'(LATCH_DELAY)) begin
              latch    <= 1'b0;
              decision <= cmp;
            end

            // the decision is taken once both candidates' pairs are translated
            if (count > 5'(LATCH_DELAY) && (last_step || ahead == AHEAD_DONE)) begin
              radix_work <= radix_next;
              q_work     <= q_next;
              if (last_step) begin
                state       <= CHAIN;
                searching   <= 1'b0;
                cal_pending <= 1'b0;
                ahead       <= AHEAD_IDLE;
                weight      <= {q_next, 4'd0};
                count       <= 5'd1;
              end else begin
                state         <= FRAME;
                source        <= SOURCE_A;
                step          <= step + 1'b1;
                divide_start  <= 1'b1;
                ahead         <= AHEAD_DIVIDE;
                bits_a        <= decision ? ahead_up_a : ahead_down_a;
                bits_b        <= decision ? ahead_up_b : ahead_down_b;
                count         <= '0;
                conv          <= 1'b1;
                refresh_count <= '0;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end

      // INPUTS
      // these come last so that a new code or radix wins over the sequencer's own updates
      if (load) begin
        code_held       <= code;
        held_valid      <= 1'b0;
        fresh           <= 1'b0;
        convert_pending <= 1'b1;
      end

      if (cal && !cal_before && !calibrating) cal_pending <= 1'b1;

      if (radix_accept) begin
        radix_work    <= (radix_in > RADIX_ONE) ? radix_in : RADIX_ONE + 1'b1;
        radix_pending <= 1'b1;
        cal_pending   <= 1'b0;
        if (state == RECIPROCAL || state == CHAIN || state == GAIN) state <= IDLE;
      end

      // set all through power-down, so the first frame after it is the wake frame
      if (pd_s) wake_pending <= 1'b1;
    end
  end

  // OUTPUTS
  assign busy      = searching;
  assign cal_done  = calibrated && !pd_s;
  assign radix_out = radix_use;
  assign m_out     = m_use;

endmodule
