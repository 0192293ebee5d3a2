// =============================================================================
// reset_tb.sv  Known logic outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real    RESET_NS   = 10e3;
  localparam real    SAMPLE_NS  = 10e3;
  localparam integer SAMPLES    = 50;
  localparam integer OUTPUTS    = 43;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Every input is unknown until the first nanosecond, as at power-up, and
  // ref_clk then floats, as it may while cal_en is low.
  reg       din       = 1'bx;
  reg       stby      = 1'bx;
  reg       pd        = 1'bx;
  reg       rst_n     = 1'bx;
  reg       cal_en    = 1'bx;
  reg       trim_load = 1'bx;
  reg [7:0] trim_in   = 8'bx;
  reg       ref_clk   = 1'bx;
  reg       track     = 1'bx;

  // ---------------------------------------------------------------------------
  // Design
  // ---------------------------------------------------------------------------
  wire [7:0] trim_out;
  wire [7:0] c;
  wire [7:0] cal_code;
  wire       cal_load;
  wire       cal_done;
  wire       cal_timeout;
  wire       search;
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
  wire       vddc_on = 1'b1;

  logic_path u_logic (.*);

  // ---------------------------------------------------------------------------
  // Output bits
  // ---------------------------------------------------------------------------
  wire [OUTPUTS-1:0] outputs = {cal_held, cal_track, cal_rx_data, cal_stby, cal_pd, search,
                                cal_code, cal_load, cal_done, cal_timeout, trim_out, c,
                                rx_data, cal_ref_clk, cal_ring_clk};

  function automatic string bit_name(input integer index);
    if (index >= 35)      bit_name = $sformatf("cal_held[%0d]", index - 35);
    else if (index == 34) bit_name = "cal_track";
    else if (index == 33) bit_name = "cal_rx_data";
    else if (index == 32) bit_name = "cal_stby";
    else if (index == 31) bit_name = "cal_pd";
    else if (index == 30) bit_name = "search";
    else if (index >= 22) bit_name = $sformatf("cal_code[%0d]", index - 22);
    else if (index == 21) bit_name = "cal_load";
    else if (index == 20) bit_name = "cal_done";
    else if (index == 19) bit_name = "cal_timeout";
    else if (index >= 11) bit_name = $sformatf("trim_out[%0d]", index - 11);
    else if (index >= 3)  bit_name = $sformatf("c[%0d]", index - 3);
    else if (index == 2)  bit_name = "rx_data";
    else if (index == 1)  bit_name = "cal_ref_clk";
    else                  bit_name = "cal_ring_clk";
  endfunction

  reg [OUTPUTS-1:0] unknown = '0;

  task automatic sample();
    integer index;
    for (index = 0; index < OUTPUTS; index = index + 1)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("UNKNOWN  %0s = %b at %0.1f us", bit_name(index), outputs[index], $realtime * 1e-3);
      end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  integer step;
  integer total;

  initial begin
    #1;
    din       = 1'b0;
    stby      = 1'b0;
    pd        = 1'b0;
    rst_n     = 1'b0;
    cal_en    = 1'b0;
    trim_load = 1'b0;
    trim_in   = 8'd0;
    ref_clk   = 1'bz;
    track     = 1'b0;

    // in reset, then after rst_n rises with the ring running
    #(RESET_NS);
    sample();
    rst_n = 1'b1;
    for (step = 0; step < SAMPLES; step = step + 1) begin
      #(SAMPLE_NS);
      sample();
    end

    $display("trim_out %0d, c %0d, rx_data %b after reset", trim_out, c, rx_data);
    total = 0;
    for (step = 0; step < OUTPUTS; step = step + 1)
      total = total + unknown[step];
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
