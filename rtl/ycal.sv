// =============================================================================
// ycal.sv  Successive-approximation trim search of the ring
// =============================================================================

module ycal (
  input  logic       cal_en,
  input  logic       ref_clk,
  input  logic       ring_clk,
  output logic [7:0] cal_code,
  output logic       cal_load,
  output logic       cal_done,
  output logic       cal_timeout
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam logic [10:0] TARGET       = 11'd1250;  // ring cycles in 4096 ref_clk periods
  localparam logic [11:0] ANSWER_LIMIT = 12'd255;   // ref_clk periods, about 7.8 ms
  // The heartbeat can hold still for 31 ref_clk periods across a counter
  // clear, which is about 24 cycles of a 25 kHz ring.
  localparam logic [5:0]  SILENCE_MAX  = 6'd63;     // ring cycles without a heartbeat

  // search states
  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] OPEN    = 3'd1;
  localparam logic [2:0] CLOSE   = 3'd2;
  localparam logic [2:0] FINAL   = 3'd3;
  localparam logic [2:0] LOAD    = 3'd4;
  localparam logic [2:0] DONE    = 3'd5;
  localparam logic [2:0] TIMEOUT = 3'd6;

  // ---------------------------------------------------------------------------
  // Reference reset release
  // ---------------------------------------------------------------------------
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge cal_en)
    if (!cal_en) ref_reset_sync <= 2'b00;
    else         ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  // ---------------------------------------------------------------------------
  // Count-ready synchroniser
  // ---------------------------------------------------------------------------
  logic       ready;
  logic [1:0] ready_sync;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ready_sync <= 2'b00;
    else            ready_sync <= {ready_sync[0], ready};

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------
  logic [2:0]  state;
  logic [11:0] ticks;
  logic [7:0]  result;
  logic [7:0]  bit_mask;
  logic        window;
  logic        finished;
  logic        ref_timeout;
  logic [10:0] count;

  logic [7:0]  trial;
  logic [7:0]  next_result;
  logic [7:0]  next_mask;
  logic        ring_answered;

  assign trial         = result & ~bit_mask;
  assign next_result   = (count >= TARGET) ? trial : result;
  assign next_mask     = bit_mask >> 1;
  assign ring_answered = ready_sync[1];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= START;
      ticks       <= '0;
      result      <= 8'hff;
      bit_mask    <= 8'h80;
      window      <= 1'b0;
      finished    <= 1'b0;
      ref_timeout <= 1'b0;
      cal_code    <= '0;
      cal_load    <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      ticks <= ticks + 1'b1;

      case (state)
        // ring domain out of reset and idle
        START:
          if (ring_answered) begin
            state    <= OPEN;
            ticks    <= '0;
            window   <= 1'b1;
            cal_code <= trial;
          end else if (ticks == ANSWER_LIMIT) begin
            state <= TIMEOUT;
          end

        // A ready still high here means that the ring domain never saw the
        // window open, so the count it holds is the previous window's.
        OPEN:
          if (ticks == 12'hfff) begin
            window <= 1'b0;
            if (ring_answered) begin
              state <= TIMEOUT;
            end else begin
              state <= CLOSE;
              ticks <= '0;
            end
          end

        // count is frozen while ready is high
        CLOSE:
          if (ring_answered) begin
            result   <= next_result;
            bit_mask <= next_mask;
            if (bit_mask[0]) begin
              state    <= FINAL;
              cal_code <= next_result;
            end else begin
              state    <= OPEN;
              ticks    <= '0;
              window   <= 1'b1;
              cal_code <= next_result & ~next_mask;
            end
          end else if (ticks == ANSWER_LIMIT) begin
            state <= TIMEOUT;
          end

        // final code settles one period ahead of the strobe
        FINAL: begin
          state    <= LOAD;
          cal_load <= 1'b1;
        end

        LOAD: begin
          state    <= DONE;
          cal_load <= 1'b0;
          cal_done <= 1'b1;
          finished <= 1'b1;
        end

        DONE: ;

        TIMEOUT: begin
          ref_timeout <= 1'b1;
          finished    <= 1'b1;
        end

        default: state <= TIMEOUT;
      endcase
    end

  // ---------------------------------------------------------------------------
  // Ring reset release
  // ---------------------------------------------------------------------------
  logic [1:0] ring_reset_sync;
  logic       ring_rst_n;

  always_ff @(posedge ring_clk or negedge cal_en)
    if (!cal_en) ring_reset_sync <= 2'b00;
    else         ring_reset_sync <= {ring_reset_sync[0], 1'b1};

  assign ring_rst_n = ring_reset_sync[1];

  // ---------------------------------------------------------------------------
  // Synchronisers from the reference domain
  // ---------------------------------------------------------------------------
  // The heartbeat is bit 4 of the window counter. A bit toggling every
  // ref_clk period would alias to a constant at some ring frequencies.
  logic [1:0] window_sync;
  logic [2:0] heartbeat_sync;
  logic [1:0] finished_sync;

  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      window_sync    <= 2'b00;
      heartbeat_sync <= 3'b000;
      finished_sync  <= 2'b00;
    end else begin
      window_sync    <= {window_sync[0], window};
      heartbeat_sync <= {heartbeat_sync[1:0], ticks[4]};
      finished_sync  <= {finished_sync[0], finished};
    end

  // ---------------------------------------------------------------------------
  // Ring counter and count-ready
  // ---------------------------------------------------------------------------
  logic window_seen;

  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      count       <= '0;
      window_seen <= 1'b0;
      ready       <= 1'b0;
    end else begin
      window_seen <= window_sync[1];
      ready       <= ~window_sync[1];
      if (window_sync[1]) begin
        if (!window_seen)         count <= 11'd1;
        else if (count != '1)     count <= count + 1'b1;
      end
    end

  // ---------------------------------------------------------------------------
  // Reference watchdog
  // ---------------------------------------------------------------------------
  logic [5:0] silence;
  logic       ref_lost;

  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      silence  <= '0;
      ref_lost <= 1'b0;
    end else if (!finished_sync[1]) begin
      if (heartbeat_sync[2] != heartbeat_sync[1]) silence <= '0;
      else if (silence != SILENCE_MAX)            silence <= silence + 1'b1;
      else                                        ref_lost <= 1'b1;
    end

  assign cal_timeout = ref_timeout | ref_lost;

endmodule
