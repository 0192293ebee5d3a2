// =============================================================================
// cal_tb.sv  Calibration search with the held code around the model
// =============================================================================

`timescale 1ns / 1ps

module cal_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real    REF_PERIOD_NS  = 30517.578;
  localparam integer WINDOW_PERIODS = 4096;
  localparam integer TARGET         = 1250;
  localparam real    SEARCH_NS      = 1.2e9;   // eight windows of 125 ms and their handshakes
  localparam real    TIMEOUT_NS     = 50e6;    // either timeout, with margin
  localparam real    MID_SEARCH_NS  = 200e6;   // inside the second window
  localparam real    POLL_NS        = 10e3;
  localparam real    CUT_NS         = 20e6;
  localparam [7:0]   RESET_CODE     = 8'd109;

  // Loaded through trim_in ahead of the cases that must not load, so that a
  // stray cal_load of any search code shows on trim_out.
  localparam [7:0]   MARKER_CODE    = 8'd90;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  reg       din       = 1'b0;
  reg       stby      = 1'b0;
  reg       pd        = 1'b0;
  reg       rst_n     = 1'b0;
  reg       cal_en    = 1'b0;
  reg       trim_load = 1'b0;
  reg [7:0] trim_in   = 8'd0;
  reg       vddc_on   = 1'b0;
  reg       ref_run   = 1'b1;
  reg       ref_clk   = 1'b0;
  reg       din_run   = 1'b0;
  reg [15:0] lfsr     = 16'hace1;

  always begin
    #(REF_PERIOD_NS / 2.0);
    if (ref_run) ref_clk = ~ref_clk;
  end

  // 10 kbps pseudo-random data
  always begin
    #100000;
    if (din_run) begin
      din  = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end
  end

  // ---------------------------------------------------------------------------
  // Design
  // ---------------------------------------------------------------------------
  reg        track = 1'b0;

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
  // Monitors
  // ---------------------------------------------------------------------------
  integer   loads      = 0;
  real      load_rise  = 0.0;
  real      load_width = 0.0;
  reg [7:0] load_code;
  reg       hold_watch = 1'b0;
  reg       hold_moved = 1'b0;
  reg [7:0] held;

  always @(posedge cal_load)
    if (cal_load === 1'b1) begin
      loads     = loads + 1;
      load_rise = $realtime;
      load_code = cal_code;
    end

  always @(negedge cal_load)
    if (cal_load === 1'b0)
      load_width = $realtime - load_rise;

  always @(cal_code)
    if (cal_load === 1'b1)
      check(1'b0, "cal_code moved while cal_load was high");

  always @(trim_out)
    if (hold_watch && trim_out !== held)
      hold_moved = 1'b1;

  // ---------------------------------------------------------------------------
  // Expected code from the model
  // ---------------------------------------------------------------------------
  function automatic real model_count(input integer code);
    model_count = u_logic.u_model.ring_hz(u_logic.u_model.dac_a[code]) * WINDOW_PERIODS * REF_PERIOD_NS * 1e-9;
  endfunction

  // A window counts one ring cycle more or less than the model's frequency
  // gives, depending on phase, so a code within one count of the target on
  // either side of the boundary is also accepted.
  function automatic bit accepted(input reg [7:0] code);
    real here;
    real below;
    here      = model_count(code);
    below     = (code == 0) ? 0.0 : model_count(code - 1);
    accepted  = (here >= TARGET - 1 || code == 8'd255) && below < TARGET + 1;
  endfunction

  integer expected = 255;

  task automatic find_expected();
    integer code;
    for (code = 255; code >= 0; code = code - 1)
      if (model_count(code) >= TARGET)
        expected = code;
  endtask

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------
  task automatic wait_for_end(input real limit_ns);
    real deadline;
    deadline = $realtime + limit_ns;
    while (cal_done !== 1'b1 && cal_timeout !== 1'b1 && $realtime < deadline)
      #(POLL_NS);
  endtask

  task automatic end_calibration();
    #(3 * REF_PERIOD_NS);
    cal_en = 1'b0;
    #(3 * REF_PERIOD_NS);
    check(cal_code === 8'd0 && cal_load === 1'b0 && cal_done === 1'b0 && cal_timeout === 1'b0,
          $sformatf("outputs not cleared after cal_en fell (code %b load %b done %b timeout %b)",
                    cal_code, cal_load, cal_done, cal_timeout));
  endtask

  task automatic load_trim(input reg [7:0] code);
    trim_in = code;
    #1000 trim_load = 1'b1;
    #1000 trim_load = 1'b0;
    #1000 check(trim_out === code, $sformatf("trim_load gave %b, not %0d", trim_out, code));
  endtask

  task automatic search(input string name, output reg [7:0] found);
    integer loads_before;
    case_name    = name;
    loads_before = loads;
    cal_en = 1'b1;
    wait_for_end(SEARCH_NS);

    check(cal_done === 1'b1, "cal_done not high after eight windows");
    check(cal_timeout === 1'b0, "cal_timeout high");
    check(loads == loads_before + 1,
          $sformatf("%0d cal_load pulses, 1 expected", loads - loads_before));
    check(load_width > REF_PERIOD_NS - 1.0 && load_width < REF_PERIOD_NS + 1.0,
          $sformatf("cal_load high for %0.1f ns, not one ref_clk period", load_width));
    check(trim_out === load_code,
          $sformatf("trim_out %b after cal_done, cal_code at cal_load %b", trim_out, load_code));
    check(accepted(trim_out),
          $sformatf("trim_out %0d after cal_done, %0d expected", trim_out, expected));
    found = trim_out;
    $display("%0s: search ended at code %0d (expected %0d), model count %0.1f",
             name, found, expected, model_count(found));

    end_calibration();
    check(trim_out === found, $sformatf("trim_out %b after cal_en fell, %0d expected", trim_out, found));
  endtask

  // ---------------------------------------------------------------------------
  // Supply cut
  // ---------------------------------------------------------------------------
  // The forces model the lost state of ycal's flops. Reset comes back
  // because cal_en is low as vddc returns.
  task automatic vddc_cut();
    case_name  = "vddc cut";
    held       = trim_out;
    hold_moved = 1'b0;
    hold_watch = 1'b1;
    vddc_on    = 1'b0;
    force u_logic.u_cal.ref_reset_sync  = 'x;
    force u_logic.u_cal.ring_reset_sync = 'x;
    force u_logic.u_cal.ready_sync      = 'x;
    force u_logic.u_cal.state           = 'x;
    force u_logic.u_cal.ticks           = 'x;
    force u_logic.u_cal.result          = 'x;
    force u_logic.u_cal.bit_mask        = 'x;
    force u_logic.u_cal.window          = 'x;
    force u_logic.u_cal.finished        = 'x;
    force u_logic.u_cal.ref_timeout     = 'x;
    force u_logic.u_cal.cal_code        = 'x;
    force u_logic.u_cal.cal_load        = 'x;
    force u_logic.u_cal.cal_done        = 'x;
    force u_logic.u_cal.window_sync     = 'x;
    force u_logic.u_cal.heartbeat_sync  = 'x;
    force u_logic.u_cal.finished_sync   = 'x;
    force u_logic.u_cal.count           = 'x;
    force u_logic.u_cal.window_seen     = 'x;
    force u_logic.u_cal.ready           = 'x;
    force u_logic.u_cal.silence         = 'x;
    force u_logic.u_cal.ref_lost        = 'x;
    force u_logic.u_cal.slot_low        = 'x;
    force u_logic.u_cal.slot_high       = 'x;
    force u_logic.u_cal.busy            = 'x;
    force u_logic.u_cal.awake_sync      = 'x;
    force u_logic.u_cal.data_sync       = 'x;
    force u_logic.u_cal.data_last       = 'x;
    force u_logic.u_cal.stby_sync       = 'x;
    force u_logic.u_cal.pd_sync         = 'x;
    force u_logic.u_cal.spoiled         = 'x;
    force u_logic.u_cal.wake_sync       = 'x;
    force u_logic.u_cal.ring_awake      = 'x;
    #(CUT_NS);
    release u_logic.u_cal.ref_reset_sync;
    release u_logic.u_cal.ring_reset_sync;
    release u_logic.u_cal.ready_sync;
    release u_logic.u_cal.state;
    release u_logic.u_cal.ticks;
    release u_logic.u_cal.result;
    release u_logic.u_cal.bit_mask;
    release u_logic.u_cal.window;
    release u_logic.u_cal.finished;
    release u_logic.u_cal.ref_timeout;
    release u_logic.u_cal.cal_code;
    release u_logic.u_cal.cal_load;
    release u_logic.u_cal.cal_done;
    release u_logic.u_cal.window_sync;
    release u_logic.u_cal.heartbeat_sync;
    release u_logic.u_cal.finished_sync;
    release u_logic.u_cal.count;
    release u_logic.u_cal.window_seen;
    release u_logic.u_cal.ready;
    release u_logic.u_cal.silence;
    release u_logic.u_cal.ref_lost;
    release u_logic.u_cal.slot_low;
    release u_logic.u_cal.slot_high;
    release u_logic.u_cal.busy;
    release u_logic.u_cal.awake_sync;
    release u_logic.u_cal.data_sync;
    release u_logic.u_cal.data_last;
    release u_logic.u_cal.stby_sync;
    release u_logic.u_cal.pd_sync;
    release u_logic.u_cal.spoiled;
    release u_logic.u_cal.wake_sync;
    release u_logic.u_cal.ring_awake;
    #1000 vddc_on = 1'b1;
    #(3 * REF_PERIOD_NS);
    hold_watch = 1'b0;
    check(!hold_moved, "trim_out moved while vddc was cut");
    check(trim_out === held, $sformatf("trim_out %b after the cut, %0d before", trim_out, held));
    check(cal_code === 8'd0 && cal_load === 1'b0 && cal_done === 1'b0 && cal_timeout === 1'b0,
          "outputs not in reset after vddc returned");
  endtask

  // ---------------------------------------------------------------------------
  // Cases that end without a load
  // ---------------------------------------------------------------------------
  localparam integer PD_AT_START   = 0;
  localparam integer STBY_AT_START = 1;
  localparam integer STBY_MID      = 2;
  localparam integer REF_AT_START  = 3;
  localparam integer REF_MID       = 4;
  localparam integer CAL_EN_MID    = 5;

  task automatic no_load(input string name, input integer fault);
    integer loads_before;
    real    started;
    case_name    = name;
    loads_before = loads;
    held         = trim_out;
    hold_moved   = 1'b0;
    hold_watch   = 1'b1;

    case (fault)
      PD_AT_START:   pd = 1'b1;
      STBY_AT_START: stby = 1'b1;
      REF_AT_START:  ref_run = 1'b0;
      default: ;
    endcase
    #(3 * REF_PERIOD_NS);
    cal_en = 1'b1;

    case (fault)
      STBY_MID:   begin #(MID_SEARCH_NS); stby = 1'b1; end
      REF_MID:    begin #(MID_SEARCH_NS); ref_run = 1'b0; end
      CAL_EN_MID: begin #(MID_SEARCH_NS); cal_en = 1'b0; end
      default: ;
    endcase

    if (fault == CAL_EN_MID) begin
      #(3 * REF_PERIOD_NS);
      check(cal_done === 1'b0 && cal_timeout === 1'b0, "cal_done or cal_timeout high after cal_en fell");
      $display("%0s: trim_out %0d", name, trim_out);
    end else begin
      // stby mid-search can wait for the rest of the open window
      started = $realtime;
      wait_for_end(fault == STBY_MID ? 150e6 : TIMEOUT_NS);
      $display("%0s: cal_timeout %b, cal_done %b after %0.1f ms, trim_out %0d",
               name, cal_timeout, cal_done, ($realtime - started) * 1e-6, trim_out);
      check(cal_timeout === 1'b1, "no cal_timeout");
      check(cal_done === 1'b0, "cal_done high");
      end_calibration();
    end

    hold_watch = 1'b0;
    check(loads == loads_before, $sformatf("%0d cal_load pulses, none expected", loads - loads_before));
    check(!hold_moved, "trim_out moved");
    check(trim_out === held, $sformatf("trim_out %b, %0d expected", trim_out, held));
    pd      = 1'b0;
    stby    = 1'b0;
    ref_run = 1'b1;
    #(3 * REF_PERIOD_NS);
  endtask

  // ---------------------------------------------------------------------------
  // cal_en dropped inside LOAD
  // ---------------------------------------------------------------------------
  // The code held before the search is the complement of the expected one,
  // and trim_in differs from both, so a bit taken from the wrong source shows.
  // cal_code has been steady since the period ahead of LOAD and the latches
  // are open to it, so the strobe must close on the searched code.
  function automatic string code_source(input reg [7:0] code, input reg [7:0] searched,
                                        input reg [7:0] prior, input reg [7:0] stored);
    if (code === searched)      code_source = "the searched code";
    else if (code === prior)    code_source = "the code held before";
    else if (code === stored)   code_source = "trim_in";
    else if (code === 8'd0)     code_source = "cal_code in reset";
    else                        code_source = "a mixture";
  endfunction

  task automatic cut_in_load(input string name);
    reg [7:0] prior;
    reg [7:0] stored;
    reg [7:0] searched;
    integer   loads_before;
    case_name = name;
    prior     = ~expected[7:0];
    load_trim(prior);
    stored    = prior ^ 8'h55;
    trim_in   = stored;

    loads_before = loads;
    #(3 * REF_PERIOD_NS);
    cal_en = 1'b1;
    fork
      @(posedge cal_load);
      #(SEARCH_NS);
    join_any
    disable fork;
    check(loads == loads_before + 1, "no cal_load within a search");

    // a quarter period into LOAD, away from both ref_clk edges
    searched = load_code;
    #(REF_PERIOD_NS / 4.0);
    check(cal_load === 1'b1, "cal_load fell ahead of cal_en");
    cal_en     = 1'b0;
    held       = trim_out;
    hold_moved = 1'b0;
    hold_watch = 1'b1;
    #(3 * REF_PERIOD_NS);

    hold_watch = 1'b0;
    $display("%0s: searched %0d, held before %0d, trim_in %0d, held after %0d (%0s)",
             name, searched, prior, stored, trim_out,
             code_source(trim_out, searched, prior, stored));
    check(trim_out === searched,
          $sformatf("trim_out %b is %0s, the searched code %0d expected",
                    trim_out, code_source(trim_out, searched, prior, stored), searched));
    check(accepted(searched), $sformatf("searched code %0d, %0d expected", searched, expected));
    check(!hold_moved, "trim_out moved after cal_en fell");
    check(c === trim_out, $sformatf("DAC code %b, trim_out %b", c, trim_out));
    check(cal_code === 8'd0 && cal_load === 1'b0 && cal_done === 1'b0 && cal_timeout === 1'b0,
          "outputs not cleared after cal_en fell");
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  reg [7:0] first_code;
  reg [7:0] second_code;
  string    corner = "tt";
  integer   code;

  initial begin
    void'($value$plusargs("corner=%s", corner));
    wait (u_logic.u_model.loaded === 1'b1);
    find_expected();
    $display("%0s: expected code %0d, model counts %0.1f at %0d and %0.1f at %0d",
             corner, expected, model_count(expected), expected,
             expected > 0 ? model_count(expected - 1) : 0.0, expected - 1);

    // power-up with rst_n and cal_en low
    #1000 vddc_on = 1'b1;
    #5000 rst_n = 1'b1;
    #(3 * REF_PERIOD_NS);
    check(trim_out === RESET_CODE, $sformatf("trim_out %b after reset, %0d expected", trim_out, RESET_CODE));
    check(cal_code === 8'd0 && cal_load === 1'b0 && cal_done === 1'b0 && cal_timeout === 1'b0,
          "ycal outputs not 0 after reset");

    search({corner, " search"}, first_code);

    if ($test$plusargs("all")) begin
      vddc_cut();

      din_run = 1'b1;
      search({corner, " search with din toggling, after the vddc cut"}, second_code);
      din_run = 1'b0;
      din     = 1'b0;
      case_name = "second search";
      check(second_code === first_code,
            $sformatf("second search ended at %0d, first at %0d", second_code, first_code));

      case_name = "marker load";
      load_trim(MARKER_CODE);
      no_load("pd during calibration",             PD_AT_START);
      no_load("stby during calibration",           STBY_AT_START);
      no_load("stby raised mid-search",            STBY_MID);
      no_load("ref_clk missing",                   REF_AT_START);
      no_load("ref_clk stopped mid-search",        REF_MID);
      no_load("cal_en dropped mid-search",         CAL_EN_MID);
      cut_in_load("cal_en dropped inside LOAD");
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
