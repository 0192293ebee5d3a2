// =============================================================================
// yamgate_model.sv  Real-number model of the gated-oscillator CDR
// =============================================================================

`timescale 1ns / 1ps

module yamgate_model (
  input  wire       din,
  input  wire [7:0] code,
  input  wire       cal_en,
  input  wire       stby,
  input  wire       pd,
  output reg        rx_clk,
  output wire       ddin_b,
  output reg        rx_data
);

  // ---------------------------------------------------------------------------
  // Fitted parameters
  // ---------------------------------------------------------------------------
  // ln(f / 1 Hz) = ring_log[0] + ring_log[1] u + ring_log[2] u^2, u = ln(I / 1 nA).
  // Edge times were taken at edge_bias_a and scale with the ring period.
  real dac_a [0:255];
  real ring_log [0:2];
  real square_s;
  real delay_rise_s;
  real delay_fall_s;
  real reset_s;
  real release_periods;
  real edge_bias_a;
  bit  loaded = 1'b0;
  bit  ring_only = 1'b0;

  // ln(f) moves by drift_temp_per_k and drift_vdd_per_v away from the
  // temperature and supply of the fit. A fit without them runs at its own.
  real temp_c;
  real vdd_v;
  real drift_temp_per_k;
  real drift_vdd_per_v;
  bit  drifts = 1'b0;
  real drift = 1.0;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  string  path;
  string  line;
  integer handle;
  integer fields;
  integer index;
  integer dac_seen;
  integer scalar_seen;
  reg [8*32-1:0] key;
  real first;
  real second;
  real third;

  task automatic garbled(input string reason);
    $fatal(1, "yamgate_model: %s: %s", path, reason);
  endtask

  task automatic take(input integer mask, input integer count, input integer wanted);
    if (count != wanted)
      garbled($sformatf("line '%0s' has %0d fields, %0d expected", line, count, wanted));
    if (scalar_seen & mask)
      garbled($sformatf("key '%0s' appears twice", key));
    scalar_seen = scalar_seen | mask;
  endtask

  initial begin
    if (!$value$plusargs("model=%s", path))
      $fatal(1, "yamgate_model: no +model=PATH given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "yamgate_model: cannot open %s", path);

    for (index = 0; index < 256; index = index + 1)
      dac_a[index] = -1.0;
    dac_seen = 0;
    scalar_seen = 0;

    while ($fgets(line, handle) != 0) begin
      if (line.len() > 0 && line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      key = "";
      fields = $sscanf(line, "%s %g %g %g", key, first, second, third);
      if (fields <= 0 || line.substr(0, 0) == "#")
        continue;
      case (key)
        "corner":          take(1, fields, 1);
        "ring_log_hz": begin
          take(2, fields, 4);
          ring_log[0] = first;
          ring_log[1] = second;
          ring_log[2] = third;
        end
        "square_s":        begin take(4,   fields, 2); square_s        = first; end
        "delay_rise_s":    begin take(8,   fields, 2); delay_rise_s    = first; end
        "delay_fall_s":    begin take(16,  fields, 2); delay_fall_s    = first; end
        "reset_s":         begin take(32,  fields, 2); reset_s         = first; end
        "release_periods": begin take(64,  fields, 2); release_periods = first; end
        "edge_bias_a":     begin take(128, fields, 2); edge_bias_a     = first; end
        "temp_c":           begin take(256,  fields, 2); temp_c           = first; end
        "vdd_v":            begin take(512,  fields, 2); vdd_v            = first; end
        "drift_temp_per_k": begin take(1024, fields, 2); drift_temp_per_k = first; end
        "drift_vdd_per_v":  begin take(2048, fields, 2); drift_vdd_per_v  = first; end
        "dac_a": begin
          if (fields != 3)
            garbled($sformatf("line '%0s' is not 'dac_a CODE AMPS'", line));
          index = $rtoi(first);
          if (first != index || index < 0 || index > 255)
            garbled($sformatf("code %g is not 0 to 255", first));
          if (dac_a[index] >= 0.0)
            garbled($sformatf("code %0d appears twice", index));
          if (!(second > 0.0 && second < 1e-3))
            garbled($sformatf("current %g at code %0d", second, index));
          dac_a[index] = second;
          dac_seen = dac_seen + 1;
        end
        default: garbled($sformatf("unknown key in line '%0s'", line));
      endcase
    end
    $fclose(handle);

    // completeness and sanity; a fit for the search alone has no edge times,
    // and its ring is released half a period after gate rises
    drifts = (scalar_seen & 3840) == 3840;
    if ((scalar_seen & 3840) != 0 && !drifts)
      garbled($sformatf("drift keys incomplete (mask %b)", scalar_seen));
    if (drifts && !(vdd_v > 0.5 && vdd_v < 2.0 && temp_c > -60.0 && temp_c < 160.0))
      garbled("fit temperature or supply not plausible");
    if (drifts && !(drift_temp_per_k > -0.05 && drift_temp_per_k < 0.05
                    && drift_vdd_per_v > -5.0 && drift_vdd_per_v < 5.0))
      garbled("drift terms not plausible");
    ring_only = ((scalar_seen & 255) == 3);
    if ((scalar_seen & 255) != 255 && !ring_only)
      garbled($sformatf("keys missing (mask %b)", scalar_seen));
    if (dac_seen != 256)
      garbled($sformatf("%0d DAC codes, 256 expected", dac_seen));
    if (ring_only)
      release_periods = 0.5;
    else begin
      if (!(square_s > 0.0 && delay_rise_s > square_s && delay_fall_s > square_s))
        garbled("edge delays are not positive and ordered");
      if (!(reset_s > 0.0 && edge_bias_a > 0.0))
        garbled("reset time or edge bias not positive");
      if (!(release_periods > 0.0 && release_periods < 1.0))
        garbled("release is not within one period");
    end
    if (!(ring_hz(dac_a[0]) > 100.0 && ring_hz(dac_a[255]) < 1e6))
      garbled("ring law gives no plausible frequency");
    loaded = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Temperature and supply
  // ---------------------------------------------------------------------------
  // Takes effect from the next half period and edge.
  task automatic set_conditions(input real temp, input real vdd);
    wait (loaded);
    if (!drifts)
      garbled("the fit holds no drift terms, so it runs at its own temperature and supply");
    drift = $exp(drift_temp_per_k * (temp - temp_c) + drift_vdd_per_v * (vdd - vdd_v));
  endtask

  // ---------------------------------------------------------------------------
  // Ring law
  // ---------------------------------------------------------------------------
  function automatic real ring_hz(input real current);
    real u;
    u = $ln(current / 1e-9);
    ring_hz = $exp(ring_log[0] + ring_log[1] * u + ring_log[2] * u * u);
  endfunction

  // free-running frequency at the present code, temperature and supply
  function automatic real frequency_hz();
    frequency_hz = ring_hz(dac_a[code]) * drift;
  endfunction

  function automatic real period_ns();
    period_ns = 1e9 / frequency_hz();
  endfunction

  // an edge time taken at edge_bias_a, at the present code and conditions
  function automatic real scaled_ns(input real seconds);
    scaled_ns = seconds * 1e9 * ring_hz(edge_bias_a) / frequency_hz();
  endfunction

  // ---------------------------------------------------------------------------
  // Data path
  // ---------------------------------------------------------------------------
  // Transport delays, so a pulse shorter than the delay still passes.
  reg  din_b_core;
  reg  ddin_b_core;
  wire din_b;
  wire gate;

  initial begin
    wait (loaded);
    din_b_core  = ~din;
    ddin_b_core = ~din;
  end

  always @(din) begin
    wait (loaded);
    // din settles at time zero; only a later edge is data
    if (ring_only) begin
      if ($realtime > 0)
        garbled("a fit without edge times cannot receive data");
    end
    else begin
      din_b_core  <= #(scaled_ns(square_s)) ~din;
      ddin_b_core <= #(scaled_ns(din ? delay_rise_s : delay_fall_s)) ~din;
    end
  end

  // the square-up chains hold their outputs low in power-down
  assign din_b  = pd ? 1'b0 : din_b_core;
  assign ddin_b = pd ? 1'b0 : ddin_b_core;
  assign gate   = !pd && !stby && (cal_en || (din_b ~^ ddin_b));

  // ---------------------------------------------------------------------------
  // Gated ring
  // ---------------------------------------------------------------------------
  initial rx_clk = 1'b0;

  always begin : oscillator
    wait (loaded && gate === 1'b1);
    fork : running
      begin
        if (!$isunknown(code))
          #(release_periods * period_ns());
        forever begin
          if ($isunknown(code)) begin
            rx_clk = 1'bx;
            while ($isunknown(code)) @(code);
            rx_clk = 1'b0;
            #(period_ns() / 2.0);
          end
          rx_clk = ~rx_clk;
          #(period_ns() / 2.0);
        end
      end
      begin
        wait (gate !== 1'b1);
        disable running;
      end
    join

    // a reset ends a high phase through the clock square-up chain
    if (rx_clk !== 1'b0) begin
      if (ring_only)
        garbled("a fit without edge times cannot reset the ring");
      #(scaled_ns(reset_s));
      rx_clk = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Sampler
  // ---------------------------------------------------------------------------
  initial rx_data = 1'b0;

  always @(posedge rx_clk)
    rx_data <= ~ddin_b;

endmodule
