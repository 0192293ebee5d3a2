// =============================================================================
// packet_tb.sv  Data through the model at a fixed code
// =============================================================================

`timescale 1ns / 1fs

module packet_tb;

  localparam real RELEASE_NS = 20_000.0;
  localparam real START_NS   = 120_000.0;
  localparam int  TAIL_BITS  = 2;

  string  bits;
  real    bit_ns;
  integer code_value;
  integer index;

  logic       din  = 1'b0;
  logic       stby = 1'b1;
  logic [7:0] code;
  wire        rx_clk;
  wire        ddin_b;
  wire        rx_data;

  yamgate_model core (
    .din     (din),
    .code    (code),
    .cal_en  (1'b0),
    .stby    (stby),
    .pd      (1'b0),
    .rx_clk  (rx_clk),
    .ddin_b  (ddin_b),
    .rx_data (rx_data)
  );

  initial begin
    if (!$value$plusargs("bits=%s", bits) || bits.len() == 0)
      $fatal(1, "packet_tb: no +bits=PATTERN given");
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 255)
      $fatal(1, "packet_tb: no +code=0..255 given");
    if (!$value$plusargs("bit_ns=%f", bit_ns) || !(bit_ns > 0.0))
      $fatal(1, "packet_tb: no +bit_ns=TIME given");
    code = code_value;

    #(RELEASE_NS) stby = 1'b0;

    // bit k starts at START_NS + k bit_ns, placed absolutely to avoid drift
    for (index = 0; index < bits.len(); index = index + 1) begin
      #(START_NS + index * bit_ns - $realtime);
      case (bits[index])
        "0":     din = 1'b0;
        "1":     din = 1'b1;
        default: $fatal(1, "packet_tb: pattern holds '%s'", bits[index]);
      endcase
    end
    #(START_NS + (bits.len() + TAIL_BITS) * bit_ns - $realtime);
    $finish;
  end

  // the sampler's output once it has moved
  always @(posedge rx_clk) begin
    #1;
    $display("sample %0.6f %b", $realtime - 1.0, rx_data);
  end

endmodule
