// =============================================================================
// logic_path.sv  ycal, ytrim and the model as the macro wires them
// =============================================================================

`timescale 1ns / 1ps

// ycal sees and drives unknowns while vddc_on is low, as with vddc cut.
module logic_path (
  input  wire       vddc_on,
  input  wire       din,
  input  wire       stby,
  input  wire       pd,
  input  wire       rst_n,
  input  wire       cal_en,
  input  wire       track,
  input  wire [7:0] trim_in,
  input  wire       trim_load,
  input  wire       ref_clk,
  output wire [7:0] trim_out,
  output wire [7:0] c,
  output wire [7:0] cal_code,
  output wire       cal_load,
  output wire       cal_done,
  output wire       cal_timeout,
  output wire       search,
  output wire       rx_clk,
  output wire       ddin_b,
  output wire       rx_data,
  output wire       model_rx_data,
  output wire       cal_ref_clk,
  output wire       cal_ring_clk,
  output wire       cal_track,
  output wire [7:0] cal_held,
  output wire       cal_rx_data,
  output wire       cal_stby,
  output wire       cal_pd
);

  wire [7:0] core_code;
  wire       core_load;
  wire       core_done;
  wire       core_timeout;

  assign cal_code    = vddc_on ? core_code    : 8'bx;
  assign cal_load    = vddc_on ? core_load    : 1'bx;
  assign cal_done    = vddc_on ? core_done    : 1'bx;
  assign cal_timeout = vddc_on ? core_timeout : 1'bx;

  ycal u_cal (
    .cal_en      (vddc_on ? cal_en       : 1'bx),
    .track       (vddc_on ? cal_track    : 1'bx),
    .ref_clk     (vddc_on ? cal_ref_clk  : 1'bx),
    .ring_clk    (vddc_on ? cal_ring_clk : 1'bx),
    .held_code   (vddc_on ? cal_held     : 8'bx),
    .rx_data     (vddc_on ? cal_rx_data  : 1'bx),
    .stby        (vddc_on ? cal_stby     : 1'bx),
    .pd          (vddc_on ? cal_pd       : 1'bx),
    .cal_code    (core_code),
    .cal_load    (core_load),
    .cal_done    (core_done),
    .cal_timeout (core_timeout)
  );

  ytrim_bus u_trim (
    .rx_clk       (rx_clk),
    .ddin_b       (ddin_b),
    .rx_data      (rx_data),
    .trim_in      (trim_in),
    .trim_load    (trim_load),
    .rst_n        (rst_n),
    .trim_out     (trim_out),
    .cal_en       (cal_en),
    .track        (track),
    .stby         (stby),
    .pd           (pd),
    .search       (search),
    .ref_clk      (ref_clk),
    .c            (c),
    .cal_code     (cal_code),
    .cal_load     (cal_load),
    .cal_ref_clk  (cal_ref_clk),
    .cal_ring_clk (cal_ring_clk),
    .cal_track    (cal_track),
    .cal_held     (cal_held),
    .cal_rx_data  (cal_rx_data),
    .cal_stby     (cal_stby),
    .cal_pd       (cal_pd)
  );

  // the ring free-runs in search only
  yamgate_model u_model (
    .din     (din),
    .code    (c),
    .cal_en  (search),
    .stby    (stby),
    .pd      (pd),
    .rx_clk  (rx_clk),
    .ddin_b  (ddin_b),
    .rx_data (model_rx_data)
  );

endmodule
