// =============================================================================
// track_tb.sv  Track mode with the held code around the model
// =============================================================================

`timescale 1ns / 1ps

module track_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real    REF_PERIOD_NS   = 30517.578;
  localparam integer WINDOW_PERIODS  = 4096;
  localparam real    TARGET_HZ       = 10e3;
  localparam real    BAND_COUNTS     = 6.0;
  localparam real    BIT_NS          = 1e5;
  localparam integer TAIL_BITS       = 2;
  localparam real    RATE            = 0.005;
  localparam [7:0]   RESET_CODE      = 8'd109;

  localparam real    TICK_NS         = 1e6;      // conditions and frequency sampled every 1 ms
  localparam real    RAMP_K_PER_TICK = 0.001;    // 1 K/s
  localparam integer TRACE_TICKS     = 100;
  localparam real    TEMP_LOW_C      = 0.0;
  localparam real    TEMP_HIGH_C     = 70.0;
  // Not a whole number of slots, so packets meet windows now and then, as
  // they would in use.
  localparam real    PACKET_GAP_NS   = 2.3e9;

  localparam real    STORED_AWAY_K   = 40.0;
  localparam real    ENTRY_BAND      = 0.012;
  localparam real    SETTLED_NS      = 5e9;
  localparam real    ENTRY_LIMIT_NS  = 100e9;

  localparam real    STREAM_NS       = 20e9;
  localparam real    STBY_NS         = 1e6;
  localparam real    WARM_K          = 4.0;
  localparam integer LATER_WINDOWS   = 3;

  localparam real    SLOT_NS         = 8.0 * WINDOW_PERIODS * REF_PERIOD_NS;
  localparam real    WAIT_LIMIT_NS   = 2.5e9;

  // A kept window steps only beyond the dead band less one count of phase
  // and what a ramp moves in one window, so no step is right closer than this.
  localparam real    STEP_FLOOR      = 0.003;
  localparam real    WIDE_FLOOR      = 0.005;

  // preamble 1 0 1, then the pattern with a 12-bit run of each polarity
  string packet_bits = {"101", "0", "111111111111", "000000000000", "1011001"};

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  reg       din       = 1'b0;
  reg       stby      = 1'b0;
  reg       pd        = 1'b0;
  reg       rst_n     = 1'b0;
  reg       cal_en    = 1'b0;
  reg       track     = 1'b0;
  reg       trim_load = 1'b0;
  reg [7:0] trim_in   = 8'd0;
  reg       ref_clk   = 1'b0;
  reg       vddc_on   = 1'b0;

  always begin
    #(REF_PERIOD_NS / 2.0);
    ref_clk = ~ref_clk;
  end

  // ---------------------------------------------------------------------------
  // Design
  // ---------------------------------------------------------------------------
  wire [7:0] trim_out;
  wire [7:0] c;
  wire [7:0] cal_code;
  wire       cal_load;
  wire       cal_done;
  wire       cal_timeout;
  wire       search_mode;
  wire       rx_clk;
  wire       ddin_b;
  wire       rx_data;
  wire       model_rx_data;
  wire       cal_ref_clk;
  wire       cal_ring_clk;
  wire       cal_track;
  wire [7:0] cal_held;
  wire       cal_rx_data;
  wire       cal_stby;
  wire       cal_pd;

  // search is a task here
  logic_path u_logic (.search (search_mode), .*);

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  integer failures = 0;
  string  case_name = "reset";

  task automatic check(input bit good, input string reason);
    if (!good) begin
      failures = failures + 1;
      $display("FAIL  %0s: %0s (t = %0.3f ms)", case_name, reason, $realtime * 1e-6);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Model frequency
  // ---------------------------------------------------------------------------
  real temp_fit;
  real vdd_fit;
  real temp_now;

  function automatic real model_hz(input integer code, input real temp);
    model_hz = u_logic.u_model.ring_hz(u_logic.u_model.dac_a[code])
               * $exp(u_logic.u_model.drift_temp_per_k * (temp - temp_fit));
  endfunction

  function automatic real model_error(input integer code, input real temp);
    model_error = model_hz(code, temp) / TARGET_HZ - 1.0;
  endfunction

  // the smallest code at or above 10 kHz, as the search ends
  function automatic integer trimmed_code(input real temp);
    integer code;
    trimmed_code = 255;
    for (code = 255; code >= 0; code = code - 1)
      if (model_hz(code, temp) >= TARGET_HZ)
        trimmed_code = code;
  endfunction

  // the code nearest 10 kHz, where track settles
  function automatic integer centre_code(input real temp);
    integer code;
    real    best;
    best        = 1.0;
    centre_code = 0;
    for (code = 0; code < 256; code = code + 1)
      if ($abs(model_error(code, temp)) < best) begin
        best        = $abs(model_error(code, temp));
        centre_code = code;
      end
  endfunction

  // an unknown DAC code counts as a full-scale error
  function automatic real frequency_error();
    if ($isunknown(c)) frequency_error = 1.0;
    else               frequency_error = u_logic.u_model.frequency_hz() / TARGET_HZ - 1.0;
  endfunction

  task automatic set_temperature(input real temp);
    temp_now = temp;
    u_logic.u_model.set_conditions(temp, vdd_fit);
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  bit       powered    = 1'b0;
  bit       loading    = 1'b0;
  reg [7:0] settled;
  integer   loads      = 0;
  integer   steps_up   = 0;
  integer   steps_down = 0;
  integer   judged     = 0;
  bit       hold_watch = 1'b0;
  bit       hold_moved = 1'b0;

  // Every step of the held code in track is one LSB toward 10 kHz from a
  // frequency outside the dead band, or two from one outside 8 counts. The
  // latches take a strobe in one time step, so the code is read once it has
  // settled.
  always @(trim_out) begin
    #1;
    if (powered && trim_out !== settled) begin
      if (hold_watch)
        hold_moved = 1'b1;
      if (!loading) begin
        check(cal_en === 1'b1, $sformatf("trim_out moved from %0d to %0d with cal_en low", settled, trim_out));
        check(trim_out == settled + 1 || trim_out == settled - 1
              || ((trim_out == settled + 2 || trim_out == settled - 2)
                  && $abs(model_error(settled, temp_now)) > WIDE_FLOOR),
              $sformatf("trim_out stepped from %0d to %0d (%0.3f%% at %0d)", settled, trim_out,
                        100.0 * model_error(settled, temp_now), settled));
        check(model_error(settled, temp_now) > 0.0 ? trim_out < settled : trim_out > settled,
              $sformatf("step from %0d to %0d away from 10 kHz (%0.3f%% at %0d)",
                        settled, trim_out, 100.0 * model_error(settled, temp_now), settled));
        check($abs(model_error(settled, temp_now)) > STEP_FLOOR,
              $sformatf("step from %0d to %0d inside the dead band (%0.3f%% at %0d)",
                        settled, trim_out, 100.0 * model_error(settled, temp_now), settled));
        if (trim_out > settled) steps_up = steps_up + 1;
        else                    steps_down = steps_down + 1;
      end
      settled = trim_out;
    end
  end

  always @(c or trim_out) begin
    #1;
    if (powered)
      check(c === trim_out, $sformatf("DAC code %b, trim_out %b", c, trim_out));
  end

  // The SoC raises track ahead of cal_en, so the DAC never leaves the held code.
  always @(search_mode)
    if (powered)
      check(search_mode === 1'b0, "search mode entered while tracking");

  always @(posedge cal_timeout)
    if (powered)
      check(1'b0, "cal_timeout high in track");

  always @(posedge cal_load)
    if (cal_load === 1'b1) begin
      loads = loads + 1;
      check(cal_done === 1'b0, "cal_load with cal_done high");
    end

  always @(posedge u_logic.u_trim.u_trim.load)
    if (powered && trim_load !== 1'b1)
      check(cal_en === 1'b1, "latch strobe with cal_en low");

  always @(posedge cal_done)
    if (cal_en === 1'b1)
      judged = judged + 1;

  // ---------------------------------------------------------------------------
  // Packets and samples
  // ---------------------------------------------------------------------------
  // Each packet and every sample taken during one is printed, and the bit
  // errors are counted from them outside the simulator.
  integer packets = 0;
  integer logging = 0;
  integer sending = 0;

  always @(posedge rx_clk)
    if (logging > 0) begin
      #1;
      $display("sample %0.3f %b", $realtime - 1.0, rx_data);
    end

  function automatic real data_delay_ns();
    data_delay_ns = u_logic.u_model.scaled_ns(0.5 * (u_logic.u_model.delay_rise_s + u_logic.u_model.delay_fall_s));
  endfunction

  // One packet from start_ns at a rate off by rate, with the bits placed
  // absolutely. Back-to-back packets leave din at their last bit.
  task automatic send_bits(input string name, input real rate, input real start_ns);
    real    bit_ns;
    integer index;
    bit_ns  = BIT_NS / (1.0 + rate);
    packets = packets + 1;
    $display("packet %0s %0.3f %0.3f %0.3f %0s", name, start_ns, bit_ns, data_delay_ns(), packet_bits);
    for (index = 0; index < packet_bits.len(); index = index + 1) begin
      #(start_ns + index * bit_ns - $realtime);
      din = (packet_bits[index] == "1");
    end
    #(start_ns + packet_bits.len() * bit_ns - $realtime);
  endtask

  task automatic send_packet(input string name, input real rate);
    real start_ns;
    real bit_ns;
    sending  = sending + 1;
    logging  = logging + 1;
    start_ns = $realtime + 1000.0;
    bit_ns   = BIT_NS / (1.0 + rate);
    send_bits(name, rate, start_ns);
    #(start_ns + (packet_bits.len() + TAIL_BITS) * bit_ns - $realtime);
    logging = logging - 1;
    din     = 1'b0;
    sending = sending - 1;
  endtask

  task automatic send_stream(input string name, input real rate, input real length_ns);
    real    start_ns;
    real    bit_ns;
    integer count;
    integer index;
    sending  = sending + 1;
    logging  = logging + 1;
    start_ns = $realtime + 1000.0;
    bit_ns   = BIT_NS / (1.0 + rate);
    count    = $rtoi(length_ns / (packet_bits.len() * bit_ns));
    for (index = 0; index < count; index = index + 1)
      send_bits(name, rate, start_ns + index * packet_bits.len() * bit_ns);
    #(start_ns + (count * packet_bits.len() + TAIL_BITS) * bit_ns - $realtime);
    logging = logging - 1;
    din     = 1'b0;
    sending = sending - 1;
  endtask

  // ---------------------------------------------------------------------------
  // SoC steps
  // ---------------------------------------------------------------------------
  task automatic load_trim(input reg [7:0] code);
    loading = 1'b1;
    trim_in = code;
    #1000 trim_load = 1'b1;
    #1000 trim_load = 1'b0;
    #1000 check(trim_out === code, $sformatf("trim_load gave %b, not %0d", trim_out, code));
    loading = 1'b0;
  endtask

  task automatic enter();
    track = 1'b1;
    #(REF_PERIOD_NS / 4.0);
    cal_en = 1'b1;
  endtask

  task automatic wait_done(input real limit_ns);
    real deadline;
    deadline = $realtime + limit_ns;
    while (cal_done !== 1'b1 && $realtime < deadline)
      #(REF_PERIOD_NS);
  endtask

  // cal_en falls only while cal_done is high, as the SoC must leave track
  task automatic leave();
    wait_done(WAIT_LIMIT_NS);
    check(cal_done === 1'b1, "cal_done never high, so track could not be left");
    cal_en = 1'b0;
    #(3 * REF_PERIOD_NS);
    track = 1'b0;
    check(cal_code === 8'd0 && cal_load === 1'b0 && cal_done === 1'b0 && cal_timeout === 1'b0,
          $sformatf("outputs not cleared after cal_en fell (code %b load %b done %b timeout %b)",
                    cal_code, cal_load, cal_done, cal_timeout));
  endtask

  // the start of the next window, from the product's side
  task automatic next_slot();
    real deadline;
    deadline = $realtime + WAIT_LIMIT_NS;
    wait_done(WAIT_LIMIT_NS);
    while (cal_done !== 1'b0 && $realtime < deadline)
      #(REF_PERIOD_NS);
    check(cal_done === 1'b0, "no window started");
  endtask

  // ---------------------------------------------------------------------------
  // 1. Ramp over the temperature range with packets
  // ---------------------------------------------------------------------------
  real    ramp_worst = 0.0;
  real    worst_signed;
  real    worst_temp;
  real    worst_time;
  integer worst_code;

  task automatic ramp_sample();
    real error;
    error = frequency_error();
    if ($abs(error) > ramp_worst) begin
      ramp_worst   = $abs(error);
      worst_signed = error;
      worst_temp   = temp_now;
      worst_time   = $realtime;
      worst_code   = c;
    end
  endtask

  // The error is also printed every TRACE_TICKS ticks, for the datasheet's
  // plot of error against temperature.
  integer ticks_done = 0;

  task automatic ramp_leg(input real goal);
    real direction;
    direction = goal > temp_now ? 1.0 : -1.0;
    while (temp_now != goal) begin
      #(TICK_NS);
      if ($abs(goal - temp_now) <= RAMP_K_PER_TICK) set_temperature(goal);
      else                                            set_temperature(temp_now + direction * RAMP_K_PER_TICK);
      ramp_sample();
      ticks_done = ticks_done + 1;
      if (ticks_done % TRACE_TICKS == 0)
        $display("trace %0.3f %0.3f %0d %0.4f", $realtime * 1e-9, temp_now, c,
                 100.0 * frequency_error());
    end
  endtask

  task automatic ramp_case();
    real    far_end;
    real    near_end;
    integer code;
    integer sent;
    integer judged_before;
    case_name = "ramp";
    far_end   = (TEMP_HIGH_C - temp_fit > temp_fit - TEMP_LOW_C) ? TEMP_HIGH_C : TEMP_LOW_C;
    near_end  = far_end == TEMP_HIGH_C ? TEMP_LOW_C : TEMP_HIGH_C;
    code      = trimmed_code(temp_fit);
    load_trim(code);
    $display("ramp: code %0d trimmed at %0.1f C (%0.3f%%), then to %0.0f C and %0.0f C",
             code, temp_fit, 100.0 * model_error(code, temp_fit), far_end, near_end);
    steps_up      = 0;
    steps_down    = 0;
    sent          = 0;
    judged_before = judged;
    ramp_worst    = -1.0;
    ramp_sample();
    enter();

    fork
      begin
        ramp_leg(far_end);
        ramp_leg(near_end);
      end
      forever begin
        #(PACKET_GAP_NS);
        send_packet("ramp", sent % 2 == 0 ? RATE : -RATE);
        sent = sent + 1;
      end
    join_any
    wait (sending == 0);
    disable fork;

    $display("ramp: %0d packets, %0d windows judged, %0d steps up and %0d down, code %0d at the end",
             sent, judged - judged_before, steps_up, steps_down, trim_out);
    $display("ramp: largest error %0.3f%% at %0.2f C, code %0d (t = %0.3f s)",
             100.0 * worst_signed, worst_temp, worst_code, worst_time * 1e-9);
    check(steps_up > 0 && steps_down > 0, "the code did not follow the ramp both ways");
    leave();
  endtask

  // ---------------------------------------------------------------------------
  // 2. Entry from a code stored 40 K away
  // ---------------------------------------------------------------------------
  real entry_time_ns = 0.0;

  task automatic entry_case();
    real      stored_temp;
    real      started;
    real      last_out;
    real      last_step;
    real      error;
    integer   code;
    reg [7:0] seen;
    case_name   = "entry";
    stored_temp = temp_fit + STORED_AWAY_K <= TEMP_HIGH_C ? temp_fit + STORED_AWAY_K
                                                           : temp_fit - STORED_AWAY_K;
    code = trimmed_code(stored_temp);
    load_trim(code);
    $display("entry: code %0d trimmed at %0.1f C, %0.3f%% at %0.1f C",
             code, stored_temp, 100.0 * model_error(code, temp_now), temp_now);

    enter();
    started   = $realtime;
    last_out  = started;
    last_step = started;
    seen      = trim_out;
    while ($realtime - last_out < SETTLED_NS || $realtime - last_step < SETTLED_NS) begin
      if ($realtime - started > ENTRY_LIMIT_NS) break;
      #(TICK_NS);
      error = $abs(frequency_error());
      if (error > ENTRY_BAND) last_out = $realtime;
      if (trim_out !== seen) begin
        last_step = $realtime;
        seen      = trim_out;
      end
    end
    entry_time_ns = last_out - started;
    error = frequency_error();
    $display("entry: within %0.1f%% after %0.3f s, code %0d at %0.3f%%",
             100.0 * ENTRY_BAND, entry_time_ns * 1e-9, trim_out, 100.0 * error);
    check($realtime - started <= ENTRY_LIMIT_NS, "code still moving or off target at the time limit");
    check($abs(error) < (BAND_COUNTS + 1.0) / 1250.0,
          $sformatf("settled %0.3f%% off, outside the dead band", 100.0 * error));
    leave();
  endtask

  // ---------------------------------------------------------------------------
  // 3. Continuous data stream
  // ---------------------------------------------------------------------------
  task automatic stream_case();
    integer code;
    integer loads_before;
    integer judged_before;
    case_name = "stream";
    code = centre_code(temp_now);
    load_trim(code);
    loads_before  = loads;
    judged_before = judged;
    enter();
    send_stream("stream", -RATE, STREAM_NS);
    leave();
    $display("stream: %0d windows judged, %0d cal_load, code %0d to %0d",
             judged - judged_before, loads - loads_before, code, trim_out);
    check(judged - judged_before >= $rtoi(STREAM_NS / SLOT_NS),
          $sformatf("only %0d windows judged during the stream", judged - judged_before));
    check(loads == loads_before, "cal_load during the stream");
    check(trim_out === code, $sformatf("code moved from %0d to %0d during the stream", code, trim_out));
  endtask

  // ---------------------------------------------------------------------------
  // 4. stby and pd during windows
  // ---------------------------------------------------------------------------
  task automatic disturbed_window(input string name, input real at_ns, input real length_ns,
                                  input bit power_down);
    integer loads_before;
    case_name = name;
    next_slot();
    loads_before = loads;
    #(at_ns);
    if (power_down) pd = 1'b1;
    else            stby = 1'b1;
    #(length_ns);
    pd   = 1'b0;
    stby = 1'b0;
    wait_done(WAIT_LIMIT_NS);
    check(cal_done === 1'b1, "cal_done not high after the window");
    check(loads == loads_before, "the window was kept");
  endtask

  task automatic standby_case();
    integer code;
    integer moved;
    integer windows;
    real    warm;
    case_name = "stby and pd";
    code = centre_code(temp_now);
    load_trim(code);
    enter();
    wait_done(WAIT_LIMIT_NS);
    check(trim_out === code, $sformatf("code %0d moved to %0d in a quiet window", code, trim_out));

    disturbed_window("stby early in a window", 40e6, STBY_NS, 1'b0);
    disturbed_window("stby late in a window", 100e6, STBY_NS, 1'b0);
    disturbed_window("pd across a window end", 120e6, 30e6, 1'b1);
    disturbed_window("pd across a window start", SLOT_NS - 8e6, 20e6, 1'b1);
    case_name = "stby and pd";
    check(trim_out === code, $sformatf("code %0d moved to %0d in the disturbed windows", code, trim_out));

    // A later window must step as usual, one or two LSB toward 10 kHz.
    warm = temp_fit + WARM_K <= TEMP_HIGH_C ? temp_fit + WARM_K : temp_fit - WARM_K;
    set_temperature(warm);
    for (windows = 1; windows <= LATER_WINDOWS; windows = windows + 1) begin
      next_slot();
      wait_done(WAIT_LIMIT_NS);
      if (trim_out !== code) break;
    end
    moved = warm > temp_fit ? code - trim_out : trim_out - code;
    $display("stby and pd: code %0d, %0d after %0d windows at %0.1f C (%0.3f%% before)",
             code, trim_out, windows, warm, 100.0 * model_error(code, warm));
    check(moved == 1 || moved == 2,
          $sformatf("code %0d after the windows at %0.1f C, one or two LSB %0s %0d expected",
                    trim_out, warm, warm > temp_fit ? "below" : "above", code));
    leave();
    set_temperature(temp_fit);
  endtask

  // ---------------------------------------------------------------------------
  // 5. Entry and exit during a packet
  // ---------------------------------------------------------------------------
  task automatic packet_entry_case();
    integer code;
    case_name = "entry and exit in a packet";
    code = centre_code(temp_now);
    load_trim(code);
    hold_moved = 1'b0;
    hold_watch = 1'b1;

    fork
      send_packet("entry", RATE);
      begin
        #(17.5 * BIT_NS);
        enter();
      end
    join
    wait_done(WAIT_LIMIT_NS);
    check(!hold_moved, "held code moved at entry");

    // The exit packet starts well inside the time between windows.
    #(300e6);
    fork
      send_packet("exit", -RATE);
      begin
        #(17.5 * BIT_NS);
        check(cal_done === 1'b1, "cal_done low in the middle of the time between windows");
        leave();
      end
    join
    hold_watch = 1'b0;
    check(!hold_moved, "held code moved between entry and exit");
    check(trim_out === code, $sformatf("code %0d moved to %0d", code, trim_out));
  endtask

  // ---------------------------------------------------------------------------
  // 6. cal_en lowered at every point of a step
  // ---------------------------------------------------------------------------
  localparam integer POINTS_BEFORE = 2;
  localparam integer POINTS_AFTER  = 4;

  function automatic string code_name(input reg [7:0] code, input reg [7:0] old_code,
                                      input reg [7:0] new_code, input reg [7:0] stored);
    if (code === old_code)      code_name = "the old code";
    else if (code === new_code) code_name = "the new code";
    else if (code === stored)   code_name = "trim_in";
    else if (code === 8'd0)     code_name = "cal_code in reset";
    else                        code_name = "a mixture";
  endfunction

  // Enters at a quarter period after a ref_clk edge, so that each run keeps
  // the same phase to the reference.
  task automatic enter_from(input reg [7:0] code, input reg [7:0] stored, output real started);
    load_trim(code);
    trim_in = stored;
    #(3 * REF_PERIOD_NS);
    @(posedge ref_clk);
    track = 1'b1;
    #(REF_PERIOD_NS / 4.0);
    cal_en  = 1'b1;
    started = $realtime;
  endtask

  task automatic stop_case();
    reg [7:0] old_code;
    reg [7:0] new_code;
    reg [7:0] stored;
    reg [7:0] held;
    integer   offset;
    integer   point;
    integer   last_point;
    integer   late;
    real      started;
    real      window_end;
    real      done_rise;
    real      drop;

    // one or two LSB fast, so that the first window steps down
    case_name = "cal_en at every point";
    old_code = centre_code(temp_now);
    for (offset = 1; offset <= 2 && model_error(old_code, temp_now) < (BAND_COUNTS + 2.0) / 1250.0;
         offset = offset + 1)
      old_code = old_code + 1;
    stored   = old_code ^ 8'h55;

    // reference run for the times of the window end and cal_done
    enter_from(old_code, stored, started);
    fork
      @(negedge u_logic.u_cal.window);
      #(WAIT_LIMIT_NS);
    join_any
    disable fork;
    window_end = $realtime - started;
    wait_done(WAIT_LIMIT_NS);
    done_rise = $realtime - started;
    $display("cal_en at every point: code %0d (%0.3f%%), window end %0.3f ms and cal_done %0.3f ms after entry",
             old_code, 100.0 * model_error(old_code, temp_now), window_end * 1e-6, done_rise * 1e-6);
    new_code = trim_out;
    check(new_code == old_code - 1 || new_code == old_code - 2,
          $sformatf("the first window gave %0d from %0d, one or two LSB lower expected",
                    new_code, old_code));
    leave();

    last_point = $rtoi((done_rise - window_end) / REF_PERIOD_NS) + POINTS_AFTER;
    for (point = -POINTS_BEFORE; point <= last_point; point = point + 1) begin
      enter_from(old_code, stored, started);
      #(started + window_end + (point + 0.25) * REF_PERIOD_NS - $realtime);
      late = 0;
      while (cal_done !== 1'b1 && late < WINDOW_PERIODS) begin
        #(REF_PERIOD_NS);
        late = late + 1;
      end
      drop   = $realtime - started - window_end;
      cal_en = 1'b0;
      held   = trim_out;
      hold_moved = 1'b0;
      hold_watch = 1'b1;
      #(3 * REF_PERIOD_NS);
      hold_watch = 1'b0;
      $display("cal_en at every point: point %0d, cal_en fell %0.2f periods after the window end, trim_out %0d (%0s)",
               point, drop / REF_PERIOD_NS, trim_out, code_name(trim_out, old_code, new_code, stored));
      check(trim_out === old_code || trim_out === new_code,
            $sformatf("point %0d: trim_out %b is %0s", point, trim_out,
                      code_name(trim_out, old_code, new_code, stored)));
      check(!hold_moved && trim_out === held, $sformatf("point %0d: trim_out moved after cal_en fell", point));
      check(c === trim_out, $sformatf("point %0d: DAC code %b, trim_out %b", point, c, trim_out));
      track = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  string corner = "tt";

  initial begin
    void'($value$plusargs("corner=%s", corner));
    wait (u_logic.u_model.loaded === 1'b1);
    temp_fit = u_logic.u_model.temp_c;
    vdd_fit  = u_logic.u_model.vdd_v;
    set_temperature(temp_fit);
    $display("%0s: fit at %0.1f C and %0.3f V, drift %0.5f /K", corner, temp_fit, vdd_fit,
             u_logic.u_model.drift_temp_per_k);

    // power-up with rst_n and cal_en low
    #1000 vddc_on = 1'b1;
    #5000 rst_n = 1'b1;
    #(3 * REF_PERIOD_NS);
    check(trim_out === RESET_CODE, $sformatf("trim_out %b after reset, %0d expected", trim_out, RESET_CODE));
    settled = trim_out;
    powered = 1'b1;

    ramp_case();
    set_temperature(temp_fit);
    entry_case();
    stream_case();
    standby_case();
    packet_entry_case();
    stop_case();

    $display("ramp_error_pct = %0.4f", 100.0 * ramp_worst);
    $display("entry_s = %0.3f", entry_time_ns * 1e-9);
    $display("packets = %0d", packets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
