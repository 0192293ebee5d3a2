// =============================================================================
// search_tb.sv  Calibration search of ycal against the model
// =============================================================================

`timescale 1ns / 1fs

module search_tb;

  localparam real REF_HALF_NS  = 1e9 / 32768.0 / 2.0;
  localparam int  WINDOWS      = 8;
  localparam real WINDOW_NS    = 4096 * 2.0 * REF_HALF_NS;
  localparam int  COUNT_PERIODS = 20;

  logic       ref_clk = 1'b0;
  logic       cal_en  = 1'b0;
  logic [7:0] cal_code;
  logic       cal_load;
  logic       cal_done;
  logic       cal_timeout;
  wire        rx_clk;
  wire        ddin_b;
  wire        rx_data;
  real        start_ns;

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  ycal search (
    .cal_en      (cal_en),
    .track       (1'b0),
    .ref_clk     (ref_clk),
    .ring_clk    (rx_clk),
    .held_code   (8'd0),
    .rx_data     (1'b0),
    .stby        (1'b0),
    .pd          (1'b0),
    .cal_code    (cal_code),
    .cal_load    (cal_load),
    .cal_done    (cal_done),
    .cal_timeout (cal_timeout)
  );

  // din idle; cal_en holds the ring free-running at the searched code
  yamgate_model core (
    .din     (1'b0),
    .code    (cal_code),
    .cal_en  (cal_en),
    .stby    (1'b0),
    .pd      (1'b0),
    .rx_clk  (rx_clk),
    .ddin_b  (ddin_b),
    .rx_data (rx_data)
  );

  always @(cal_code)
    if (cal_en) $display("trial_code %0d at %0.3f ms", cal_code, $realtime / 1e6);

  always @(posedge cal_load)
    $display("load_code %0d", cal_code);

  initial begin
    #(100_000.0) cal_en = 1'b1;
    fork : searching
      begin
        wait (cal_done === 1'b1 || cal_timeout === 1'b1);
        disable searching;
      end
      begin
        #((WINDOWS + 2) * WINDOW_NS);
        $fatal(1, "search_tb: no cal_done or cal_timeout within %0d windows", WINDOWS + 2);
      end
    join
    if (cal_timeout === 1'b1)
      $fatal(1, "search_tb: cal_timeout at code %0d", cal_code);
    if ($isunknown(cal_code))
      $fatal(1, "search_tb: cal_code unknown after cal_done");
    $display("search_code = %0d", cal_code);

    // free-running frequency of the model at the final code
    @(posedge rx_clk);
    start_ns = $realtime;
    repeat (COUNT_PERIODS) @(posedge rx_clk);
    $display("model_hz = %.6f", COUNT_PERIODS * 1e9 / ($realtime - start_ns));
    $finish;
  end

endmodule
