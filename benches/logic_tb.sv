`timescale 1ns/1ps

module logic_tb;

  localparam real ATTENUATION   = 0.9;     // differential loss over T_del
  // the search settles up to about 0.0007 above r0, where the pair's step cancels a 12-bit LSB
  localparam real R_TOLERANCE   = 0.0015;
  localparam real INL_LIMIT     = 0.5;     // LSB
  localparam real GAIN_LIMIT    = 1.0;     // LSB, codes 0 and 1023 against the ideal span
  localparam int  SEARCH_BITS   = 22;
  localparam int  REFRESH       = 512;     // cycles, the logic's default refresh period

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
  // Each half relaxes v <- v/r0 + (1 - 1/r0)(+-1) once a bit cycle from 0 after Init. The
  // conv fall samples the attenuated difference, which the loads hold until the next sample.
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
  logic [SEARCH_BITS-1:0] stream;
  logic [SEARCH_BITS-1:0] last_stream;
  int   stream_length = 0;
  int   last_length = 0;
  int   frame_cycles = 0;
  logic frame_busy = 1'b0;
  logic frame_cut = 1'b0;   // pd rose during the frame
  logic last_busy = 1'b0;
  int   cycle = 0;
  int   last_start = 0;
  int   start_interval = 0;

  // MONITORS
  // each kind of violation counts once
  logic bad_complement = 1'b0;
  logic bad_nesting = 1'b0;
  logic bad_power_down = 1'b0;
  logic bad_frame = 1'b0;
  logic bad_held_frame = 1'b0;
  logic held_frame_while_busy = 1'b0;
  logic bad_wake = 1'b0;
  logic bad_schedule = 1'b0;
  logic az_before = 1'b0;
  logic latch_before = 1'b0;
  int   last_fall = 0;
  int   az_rise = 0;
  int   az_fall = 0;
  int   latch_rise = 0;
  int   step_cycles = 0;
  logic expect_wake = 1'b1;   // from reset or pd until the next frame
  logic conv_seen = 1'b0;
  int   pd_cycles = 0;

  always @(negedge clk) begin
    cycle++;
    pd_cycles = pd ? pd_cycles + 1 : 0;
    if (pd || !rst_n) expect_wake = 1'b1;

    if (drv_en && bit_n != !bit_p) bad_complement = 1'b1;
    if ((drv_en && !conv) || (keep && !conv) || ((az || latch) && !busy)) bad_nesting = 1'b1;
    if (pd_cycles > 3 &&
        {bit_p, bit_n, drv_en, conv, keep, az, latch, busy, cal_done} != '0)
      bad_power_down = 1'b1;

    // CALIBRATION STEP SCHEDULE
    // az 3 cycles after frame A for 3 cycles, frame B four cycles later (the comparator's late
    // release), latch 4 after frame B
    if (az && !az_before) begin
      az_rise = cycle;
      if (az_rise - last_fall != 3) bad_schedule = 1'b1;
    end
    if (!az && az_before) begin
      az_fall = cycle;
      if (az_fall - az_rise != 3 && !pd) bad_schedule = 1'b1;
    end
    if (latch && !latch_before) begin
      if (cycle - last_fall != 4) bad_schedule = 1'b1;
      if (latch_rise != 0) step_cycles = cycle - latch_rise;
      latch_rise = cycle;
    end
    if (!latch && latch_before && cycle - latch_rise != 1 && !pd) bad_schedule = 1'b1;
    if (conv && !conv_seen && busy && az_fall > last_fall && cycle - az_fall != 4)
      bad_schedule = 1'b1;
    az_before    = az;
    latch_before = latch;

    if (conv && !conv_seen) begin
      stream         = '0;
      stream_length  = 0;
      frame_cycles   = 0;
      frame_busy     = busy;
      frame_cut      = 1'b0;
      start_interval = cycle - last_start;
      last_start     = cycle;
      if (drv_en) bad_frame = 1'b1;
      if (expect_wake != keep) bad_wake = 1'b1;
      expect_wake = 1'b0;
    end
    if (conv) begin
      if (pd) frame_cut = 1'b1;
      frame_cycles++;
      if (frame_cycles > 1 && !drv_en) bad_frame = 1'b1;
      if (drv_en && stream_length < SEARCH_BITS) begin
        stream[stream_length] = bit_p;
        stream_length++;
      end
    end
    if (!conv && conv_seen) begin
      if (!frame_cut && !pd) begin
        if (frame_cycles != stream_length + 1) bad_frame = 1'b1;
        if (frame_busy && stream_length != SEARCH_BITS) bad_frame = 1'b1;
        if (!frame_busy && stream_length != int'(m_out)) bad_held_frame = 1'b1;
      end
      if (!frame_busy && busy) held_frame_while_busy = 1'b1;
      last_fall   = cycle;
      last_stream = stream;
      last_length = stream_length;
      last_busy   = frame_busy;
    end
    conv_seen = conv;
  end

  // HELPERS
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("check failed: %s", what);
  endtask

  // one cycle: inputs change 1 ns after the rising edge
  task automatic tick(input int n = 1);
    repeat (n) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic reset_logic(input logic power_down);
    rst_n = 1'b0;
    pd = power_down;
    cal = 1'b0;
    load = 1'b0;
    radix_load = 1'b0;
    tick(3);
    rst_n = 1'b1;
  endtask

  task automatic wait_for(input string what, ref logic signal, input logic level,
                          input int limit, output logic ok);
    int n = 0;
    while (signal !== level && n < limit) begin
      tick();
      n++;
    end
    ok = signal === level;
    if (!ok) fail(what);
  endtask

  // converts one code and returns the held value, half a cycle after the frame ends
  task automatic convert(input int value, output real result);
    logic ok;
    code = 10'(value);
    load = 1'b1;
    tick();
    load = 1'b0;
    wait_for("old frame ends", conv, 1'b0, 40, ok);
    wait_for("frame starts after load", conv, 1'b1, 80, ok);
    wait_for("frame ends", conv, 1'b0, 40, ok);
    tick();
    result = held;
  endtask

  task automatic pulse_cal();
    cal = 1'b1;
    tick();
    cal = 1'b0;
  endtask

  // waits for a calibration to start and finish; returns its length in cycles
  task automatic await_calibration(input string name, input int start_limit, output int length);
    logic ok;
    int   n = 0;
    length = 0;
    wait_for({name, ": calibration starts"}, busy, 1'b1, start_limit, ok);
    if (!ok) return;
    while (busy && n < 2000) begin
      tick();
      n++;
    end
    length = n;
    if (busy) begin
      fail({name, ": calibration ends"});
      return;
    end
    wait_for({name, ": cal_done"}, cal_done, 1'b1, 200, ok);
    wait_for({name, ": conversion after calibration"}, conv, 1'b1, 200, ok);
    wait_for({name, ": frame ends"}, conv, 1'b0, 40, ok);
    tick();
  endtask

  function automatic real radix_found();
    return real'(radix_out) / 4096.0;
  endfunction

  // the least M whose bottom weight G = 2^12 (r - 1) / (r^M - 1) is under half a 12-bit LSB
  function automatic int least_steps(input real r);
    for (int m = 1; m <= SEARCH_BITS; m++)
      if (4096.0 * (r - 1.0) / (r ** real'(m) - 1.0) < 0.5) return m;
    return SEARCH_BITS;
  endfunction

  task automatic check_radix(input string name, input real expected);
    real found = radix_found();
    if (found - expected > R_TOLERANCE || expected - found > R_TOLERANCE)
      fail($sformatf("%s: radix %.5f against r0 %.5f", name, found, expected));
    if (int'(m_out) != least_steps(found))
      fail($sformatf("%s: M %0d against %0d", name, m_out, least_steps(found)));
  endtask

  // INL and DNL over every code, in the step of the line through codes 0 and 1023. The gain
  // error compares codes 0 and 1023 with the span +-2a(1 - r0^-M), where 12-bit code 4096
  // would sit at the top.
  task automatic sweep(input string name, output real inl, output real dnl, output real gain);
    real value[1024];
    real step_lsb;
    real error;
    real half_span;
    for (int c = 0; c < 1024; c++) convert(c, value[c]);
    half_span = 2.0 * ATTENUATION * (1.0 - r0 ** (-real'(m_out)));
    gain = (value[0] + half_span) / (half_span / 512.0);
    if (gain < 0.0) gain = -gain;
    error = (value[1023] - half_span * 4092.0 / 4096.0 + half_span * 4.0 / 4096.0) / (half_span / 512.0);
    if (error < 0.0) error = -error;
    if (error > gain) gain = error;
    if (!(gain < GAIN_LIMIT)) fail($sformatf("%s: gain error %.3f LSB", name, gain));
    step_lsb = (value[1023] - value[0]) / 1023.0;
    inl = 0.0;
    dnl = 0.0;
    for (int c = 0; c < 1024; c++) begin
      error = (value[c] - value[0]) / step_lsb - real'(c);
      if (error < 0.0) error = -error;
      if (error > inl) inl = error;
      if (c > 0) begin
        error = (value[c] - value[c-1]) / step_lsb - 1.0;
        if (error < 0.0) error = -error;
        if (error > dnl) dnl = error;
      end
    end
    if (!(step_lsb > 0.0)) fail({name, ": transfer not increasing"});
    if (!(inl < INL_LIMIT)) fail($sformatf("%s: INL %.3f LSB", name, inl));
  endtask

  // CASES
  task automatic calibration_case(input real radix, input string tag);
    int   length;
    real  inl;
    real  dnl;
    real  gain;
    logic wake_seen;
    r0 = radix;
    reset_logic(1'b0);
    wake_seen = 1'b0;
    for (int n = 0; n < 60 && !busy; n++) begin
      tick();
      if (keep) wake_seen = 1'b1;
    end
    if (!wake_seen) fail({tag, ": wake frame after reset"});
    await_calibration(tag, 100, length);
    check_radix(tag, radix);
    $display("r_found_%s = %.5f", tag, radix_found());
    $display("m_%s = %0d", tag, m_out);
    $display("cal_cycles_%s = %0d", tag, length);
    sweep(tag, inl, dnl, gain);
    $display("inl_%s_lsb = %.4f", tag, inl);
    $display("dnl_%s_lsb = %.4f", tag, dnl);
    $display("gain_error_%s_lsb = %.4f", tag, gain);
  endtask

  task automatic reset_under_pd_case();
    int   length;
    int   wait_cycles;
    logic ok;
    r0 = 1.65;
    reset_logic(1'b1);
    for (int n = 0; n < 300; n++) begin
      tick();
      if (busy || az || conv) begin
        fail("reset under pd: activity before pd falls");
        break;
      end
    end
    pd = 1'b0;
    wait_cycles = 0;
    while (!busy && wait_cycles < 100) begin
      tick();
      wait_cycles++;
    end
    if (wait_cycles < 8) fail("reset under pd: calibration within 8 cycles of pd falling");
    await_calibration("reset under pd", 1, length);
    check_radix("reset under pd", 1.65);
    $display("r_found_pd_release = %.5f", radix_found());
  endtask

  task automatic pd_abort_case();
    int   length;
    int   used_radix;
    int   used_m;
    int   released;
    real  value;
    logic [SEARCH_BITS-1:0] earlier;
    int   earlier_length;
    logic ok;

    // the radix in use and one code's stream before the calibration
    convert(777, value);
    earlier        = last_stream;
    earlier_length = last_length;
    used_radix     = int'(radix_out);
    used_m         = int'(m_out);

    r0 = 1.80;
    pulse_cal();
    wait_for("pd abort: calibration starts", busy, 1'b1, 100, ok);
    tick(300);
    pd = 1'b1;
    tick(3);
    if (busy || az || latch || conv || drv_en) fail("pd abort: outputs low within 3 cycles");
    if (int'(radix_out) != used_radix || int'(m_out) != used_m)
      fail("pd abort: radix in use restored");

    // reloading the code makes the wake frame a fresh translation with the radix in use
    tick(20);
    code = 10'd777;
    load = 1'b1;
    tick();
    load = 1'b0;
    tick(30);
    pd = 1'b0;
    released = cycle;

    // WAKE LATENCY
    // released just after an edge, the longest case: two synchroniser cycles, the wake delay, the
    // frame's start, init and M bits leave T_del and the settling inside the 30 us of the wake row
    wait_for("pd abort: wake frame", keep, 1'b1, 40, ok);
    wait_for("pd abort: wake frame ends", conv, 1'b0, 40, ok);
    $display("wake_frame_cycles = %0d", cycle - released);
    if (cycle - released > used_m + 6)
      fail($sformatf("pd abort: wake frame ends %0d cycles after pd falls, M = %0d", cycle - released, used_m));
    tick();
    if (last_length != earlier_length || last_stream != earlier)
      fail("pd abort: wake frame uses the radix before calibration");
    if (!cal_done) fail("pd abort: cal_done after wake");

    await_calibration("pd abort rerun", 100, length);
    check_radix("pd abort rerun", 1.80);
    $display("r_found_pd_rerun = %.5f", radix_found());
  endtask

  task automatic code_during_calibration_case();
    int   length;
    real  value;
    logic [SEARCH_BITS-1:0] later;
    int   later_length;
    logic ok;

    r0 = 1.55;
    pulse_cal();
    wait_for("code during calibration: starts", busy, 1'b1, 100, ok);
    tick(100);
    code = 10'd700;
    load = 1'b1;
    tick();
    load = 1'b0;
    tick(200);
    code = 10'd300;
    load = 1'b1;
    tick();
    load = 1'b0;
    if (!busy) fail("code during calibration: load aborted it");

    await_calibration("code during calibration", 1, length);
    check_radix("code during calibration", 1.55);
    if (last_busy) fail("code during calibration: first frame after it is a held one");
    later        = last_stream;
    later_length = last_length;

    // the frame after calibration must match a fresh conversion of the latest code
    convert(300, value);
    if (last_length != later_length || last_stream != later)
      fail("code during calibration: latest code converted after it");
    $display("r_found_code_load = %.5f", radix_found());
  endtask

  task automatic refresh_case();
    logic ok;
    tick(10);
    wait_for("refresh: frame", conv, 1'b1, REFRESH + 100, ok);
    wait_for("refresh: frame ends", conv, 1'b0, 40, ok);
    wait_for("refresh: next frame", conv, 1'b1, REFRESH + 100, ok);
    tick();
    if (start_interval != REFRESH) fail($sformatf("refresh: period %0d cycles", start_interval));
    $display("refresh_cycles = %0d", start_interval);
    $display("step_cycles = %0d", step_cycles);
  endtask

  task automatic radix_load_case();
    int   length;
    real  inl;
    real  dnl;
    real  gain;
    logic ok;

    // a loaded radix cancels the calibration after reset
    r0 = 1.65;
    reset_logic(1'b0);
    tick(2);
    radix_in = 14'd6758;
    radix_load = 1'b1;
    tick();
    radix_load = 1'b0;
    for (int n = 0; n < 1200 && !busy; n++) tick();
    if (busy) fail("radix load: calibration after reset cancelled");
    if (radix_out != 14'd6758) fail("radix load: radix in use");
    if (int'(m_out) != least_steps(radix_found())) fail("radix load: M");
    if (!cal_done) fail("radix load: cal_done");
    sweep("radix load", inl, dnl, gain);
    $display("inl_load_lsb = %.4f", inl);

    // and is ignored while calibrating
    pulse_cal();
    wait_for("radix load: calibration starts", busy, 1'b1, 100, ok);
    tick(200);
    radix_in = 14'd10240;
    radix_load = 1'b1;
    tick();
    radix_load = 1'b0;
    await_calibration("radix load while calibrating", 1, length);
    check_radix("radix load while calibrating", 1.65);
  endtask

  // RUN
  initial begin
    calibration_case(1.47, "1p47");
    calibration_case(1.65, "1p65");
    calibration_case(1.97, "1p97");
    refresh_case();
    pd_abort_case();
    code_during_calibration_case();
    reset_under_pd_case();
    radix_load_case();

    if (bad_complement) fail("bit_n is the complement of bit_p while drv_en");
    if (bad_nesting) fail("drv_en and keep within conv, az and latch within busy");
    if (bad_power_down) fail("outputs low under pd");
    if (bad_frame) fail("frame shape");
    if (bad_held_frame) fail("held frames use m_out bits");
    if (held_frame_while_busy) fail("no held frame while calibrating");
    if (bad_wake) fail("keep on exactly the first frame after reset or pd");
    if (bad_schedule) fail("calibration step schedule");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
