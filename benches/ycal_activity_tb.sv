// =============================================================================
// ycal_activity_tb.sv  Switching activity of ycal's netlist in track
// =============================================================================

`timescale 1ns / 1ps

module ycal_activity_tb;

  localparam real REF_HALF_NS  = 1e9 / 32768.0 / 2.0;
  localparam real RING_HALF_NS = 1e9 / 10000.0 / 2.0;
  localparam real ENTRY_NS     = 10e3;

  // cal_en starts unknown, so that its fall to 0 resets the flops
  reg       cal_en   = 1'bx;
  reg       ref_clk  = 1'b0;
  reg       ring_clk = 1'b0;
  reg [7:0] held     = 8'd109;

  wire [7:0] cal_code;
  wire       cal_load;
  wire       cal_done;
  wire       cal_timeout;

  // A 10 kHz ring counts exactly 1250 in a window, so every window is kept
  // and none steps; rx_data, stby and pd hold still.
  ycal dut (
    .cal_en      (cal_en),
    .track       (1'b1),
    .ref_clk     (ref_clk),
    .ring_clk    (ring_clk),
    .held_code   (held),
    .rx_data     (1'b0),
    .stby        (1'b0),
    .pd          (1'b0),
    .cal_code    (cal_code),
    .cal_load    (cal_load),
    .cal_done    (cal_done),
    .cal_timeout (cal_timeout)
  );

  always #(REF_HALF_NS)  ref_clk  = ~ref_clk;
  always #(RING_HALF_NS) ring_clk = ~ring_clk;

  // ---------------------------------------------------------------------------
  // Dump
  // ---------------------------------------------------------------------------
  // The activity is dumped from +from to +to (ns after time zero), and the
  // phase there must be the one that +phase names.
  real   from_ns;
  real   to_ns;
  string phase;
  bit    awake;

  task automatic check_phase(input string moment);
    awake = (phase == "window");
    if (cal_done !== !awake || cal_timeout !== 1'b0 || dut.window !== awake)
      $fatal(1, "ycal_activity_tb: %0s of the %0s dump finds cal_done %b, window %b, cal_timeout %b",
             moment, phase, cal_done, dut.window, cal_timeout);
  endtask

  initial begin
    if (!$value$plusargs("from=%f", from_ns) || !$value$plusargs("to=%f", to_ns)
        || !$value$plusargs("phase=%s", phase) || !(to_ns > from_ns && from_ns > ENTRY_NS))
      $fatal(1, "ycal_activity_tb: needs +phase=window|sleep, +from=NS and +to=NS after the entry");
    #1 cal_en = 1'b0;
    #(ENTRY_NS) cal_en = 1'b1;

    #(from_ns - $realtime);
    check_phase("the start");
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #(to_ns - from_ns);
    check_phase("the end");
    $dumpflush;
    $display("activity_ns = %0.0f", to_ns - from_ns);
    $finish;
  end

endmodule
