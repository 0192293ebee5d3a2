// =============================================================================
// ytrim_bus.sv  ytrim's bit ports gathered into buses
// =============================================================================

`timescale 1ns / 1ps

module ytrim_bus (
  input  wire       rx_clk,
  input  wire       ddin_b,
  output wire       rx_data,
  input  wire [7:0] trim_in,
  input  wire       trim_load,
  input  wire       rst_n,
  output wire [7:0] trim_out,
  input  wire       cal_en,
  input  wire       ref_clk,
  output wire [7:0] c,
  input  wire [7:0] cal_code,
  input  wire       cal_load,
  output wire       cal_ref_clk,
  output wire       cal_ring_clk
);

  ytrim u_trim (
    .rx_clk       (rx_clk),
    .ddin_b       (ddin_b),
    .rx_data      (rx_data),
    .trim_in0     (trim_in[0]),
    .trim_in1     (trim_in[1]),
    .trim_in2     (trim_in[2]),
    .trim_in3     (trim_in[3]),
    .trim_in4     (trim_in[4]),
    .trim_in5     (trim_in[5]),
    .trim_in6     (trim_in[6]),
    .trim_in7     (trim_in[7]),
    .trim_load    (trim_load),
    .rst_n        (rst_n),
    .trim_out0    (trim_out[0]),
    .trim_out1    (trim_out[1]),
    .trim_out2    (trim_out[2]),
    .trim_out3    (trim_out[3]),
    .trim_out4    (trim_out[4]),
    .trim_out5    (trim_out[5]),
    .trim_out6    (trim_out[6]),
    .trim_out7    (trim_out[7]),
    .cal_en       (cal_en),
    .ref_clk      (ref_clk),
    .c0           (c[0]),
    .c1           (c[1]),
    .c2           (c[2]),
    .c3           (c[3]),
    .c4           (c[4]),
    .c5           (c[5]),
    .c6           (c[6]),
    .c7           (c[7]),
    .cal_code0    (cal_code[0]),
    .cal_code1    (cal_code[1]),
    .cal_code2    (cal_code[2]),
    .cal_code3    (cal_code[3]),
    .cal_code4    (cal_code[4]),
    .cal_code5    (cal_code[5]),
    .cal_code6    (cal_code[6]),
    .cal_code7    (cal_code[7]),
    .cal_load     (cal_load),
    .cal_ref_clk  (cal_ref_clk),
    .cal_ring_clk (cal_ring_clk)
  );

endmodule
