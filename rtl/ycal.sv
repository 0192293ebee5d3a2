// =============================================================================
// ycal.sv  Trim search and tracking of the ring
// =============================================================================

module ycal (
  input  logic       cal_en,
  input  logic       track,
  input  logic       ref_clk,
  input  logic       ring_clk,
  input  logic [7:0] held_code,
  input  logic       rx_data,
  input  logic       stby,
  input  logic       pd,
  output logic [7:0] cal_code,
  output logic       cal_load,
  output logic       cal_done,
  output logic       cal_timeout
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam logic [10:0] TARGET       = 11'd1250;  // ring cycles in 4096 ref_clk periods
  localparam logic [10:0] BAND         = 11'd6;     // track dead band, counts each side
  // One LSB a window trails a 1 K/s ramp at slow (0.36% of drift a second
  // against a 0.35% step), so a count further off than this steps two LSB.
  // Two LSB are at most 13.2 counts, so the code still lands inside the band.
  localparam logic [10:0] WIDE         = 11'd7;
  localparam logic [11:0] ANSWER_LIMIT = 12'd255;   // ref_clk periods, about 7.8 ms
  // The heartbeat can hold still for 31 ref_clk periods across a counter
  // clear, which is about 24 cycles of a 25 kHz ring.
  localparam logic [5:0]  SILENCE_MAX  = 6'd63;     // ring cycles without a heartbeat
  // The synchronisers keep the levels of the last slot for the first
  // periods after a wake-up, until they have refreshed.
  localparam logic [11:0] SYNC_FILL    = 12'd3;

  // states
  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] OPEN    = 3'd1;
  localparam logic [2:0] CLOSE   = 3'd2;
  localparam logic [2:0] FINAL   = 3'd3;
  localparam logic [2:0] LOAD    = 3'd4;
  localparam logic [2:0] DONE    = 3'd5;
  localparam logic [2:0] ABANDON = 3'd6;
  localparam logic [2:0] SLEEP   = 3'd7;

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
  // Slot timer
  // ---------------------------------------------------------------------------
  // Track runs one window in every eight. The timer wraps every 8 x 4096
  // ref_clk periods; only its low nibble sees every ref_clk edge, and the
  // upper bits take one edge in sixteen through their own clock gate.
  logic [3:0]  slot_low;
  logic [10:0] slot_high;
  logic        slot_carry;
  logic        slot_clk;
  logic        slot_start;

  assign slot_carry = &slot_low;
  assign slot_start = (slot_low == 4'd0) && (slot_high == 11'd0);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) slot_low <= '0;
    else            slot_low <= slot_low + 1'b1;

  sg13g2_lgcp_1 slot_gate (.GCLK(slot_clk), .CLK(ref_clk), .GATE(slot_carry));

  always_ff @(posedge slot_clk or negedge ref_rst_n)
    if (!ref_rst_n) slot_high <= '0;
    else            slot_high <= slot_high + 1'b1;

  // ---------------------------------------------------------------------------
  // Reference clock gate
  // ---------------------------------------------------------------------------
  // The search runs on every ref_clk edge. Track wakes at a slot start and
  // sleeps again once its window has been judged.
  // busy lags the state by one edge, so the edge after the entry into SLEEP
  // still arrives and raises cal_done.
  logic [2:0] state;
  logic       busy;
  logic       ref_run;
  logic       run_clk;

  assign ref_run = !track || slot_start || busy || (state != SLEEP);

  sg13g2_lgcp_1 run_gate (.GCLK(run_clk), .CLK(ref_clk), .GATE(ref_run));

  // ---------------------------------------------------------------------------
  // Synchronisers into the reference domain
  // ---------------------------------------------------------------------------
  logic       ready;
  logic       ring_awake;
  logic [1:0] ready_sync;
  logic [1:0] awake_sync;
  logic [1:0] data_sync;
  logic       data_last;
  logic [1:0] stby_sync;
  logic [1:0] pd_sync;

  always_ff @(posedge run_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ready_sync <= 2'b00;
      awake_sync <= 2'b00;
      data_sync  <= 2'b00;
      data_last  <= 1'b0;
      stby_sync  <= 2'b00;
      pd_sync    <= 2'b00;
    end else begin
      ready_sync <= {ready_sync[0], ready};
      awake_sync <= {awake_sync[0], ring_awake};
      data_sync  <= {data_sync[0], rx_data};
      data_last  <= data_sync[1];
      stby_sync  <= {stby_sync[0], stby};
      pd_sync    <= {pd_sync[0], pd};
    end

  // ---------------------------------------------------------------------------
  // Search and track
  // ---------------------------------------------------------------------------
  logic [11:0] ticks;
  logic [7:0]  result;
  logic [7:0]  bit_mask;
  logic        window;
  logic        finished;
  logic        ref_timeout;
  logic        spoiled;
  logic        retried;
  logic [10:0] count;

  logic [7:0]  trial;
  logic [7:0]  next_result;
  logic [7:0]  next_mask;
  logic        ring_answered;
  logic        ring_ready;
  logic        filling;
  logic        disturbed;
  logic        fast;
  logic        slow;
  logic        far;
  logic [7:0]  step;

  assign trial         = result & ~bit_mask;
  assign next_result   = (count >= TARGET) ? trial : result;
  assign next_mask     = bit_mask >> 1;
  assign ring_answered = ready_sync[1];
  assign ring_ready    = ring_answered && (!track || (awake_sync[1] && !filling));

  // A window is spoiled when the ring was reset or stopped during it.
  assign filling       = (state == START) && (ticks < SYNC_FILL);
  assign disturbed     = !filling && (data_sync[1] != data_last || stby_sync[1] || pd_sync[1]);
  assign fast          = count > TARGET + BAND;
  assign slow          = count < TARGET - BAND;
  assign far           = count > TARGET + WIDE || count < TARGET - WIDE;
  assign step          = (far && held_code != 8'd1 && held_code != 8'd254) ? 8'd2 : 8'd1;

  always_ff @(posedge run_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= START;
      busy        <= 1'b1;
      ticks       <= '0;
      result      <= 8'hff;
      bit_mask    <= 8'h80;
      window      <= 1'b0;
      finished    <= 1'b0;
      ref_timeout <= 1'b0;
      spoiled     <= 1'b0;
      retried     <= 1'b0;
      cal_code    <= '0;
      cal_load    <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      ticks <= ticks + 1'b1;
      busy  <= (state != SLEEP);
      if (track && disturbed)
        spoiled <= 1'b1;

      case (state)
        // Ring domain out of reset and idle. In track it must also be
        // awake, or the count would start late.
        START:
          if (ring_ready) begin
            state  <= OPEN;
            ticks  <= '0;
            window <= 1'b1;
            if (!track)
              cal_code <= trial;
          end else if (ticks == ANSWER_LIMIT) begin
            state <= ABANDON;
            ticks <= '0;
          end

        // A ready still high here means that the ring domain never saw the
        // window open, so the count it holds is the previous window's.
        OPEN:
          if (ticks == 12'hfff) begin
            window <= 1'b0;
            if (ring_answered) begin
              state <= ABANDON;
              ticks <= '0;
            end else begin
              state <= CLOSE;
              ticks <= '0;
            end
          end

        // Count is frozen while ready is high. Track steps toward the
        // target and never past either end of the code range.
        CLOSE:
          if (ring_answered) begin
            if (track) begin
              if (spoiled || disturbed) begin
                state <= ABANDON;
                ticks <= '0;
              end else if (fast && held_code != 8'd0) begin
                state    <= FINAL;
                cal_code <= held_code - step;
              end else if (slow && held_code != 8'hff) begin
                state    <= FINAL;
                cal_code <= held_code + step;
              end else begin
                state <= SLEEP;
              end
            end else begin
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
            end
          end else if (ticks == ANSWER_LIMIT) begin
            state <= ABANDON;
            ticks <= '0;
          end

        // final code settles one period ahead of the strobe
        FINAL: begin
          state    <= LOAD;
          cal_load <= 1'b1;
        end

        LOAD: begin
          cal_load <= 1'b0;
          if (track) begin
            state <= SLEEP;
          end else begin
            state    <= DONE;
            cal_done <= 1'b1;
            finished <= 1'b1;
          end
        end

        DONE: ;

        // The search ends in a timeout. Track discards the window and runs
        // one more 7.8 ms later, once a packet that spoiled it has passed,
        // so a lost window costs about 130 ms of tracking and not a whole
        // second. After a second loss it sleeps.
        ABANDON:
          if (!track) begin
            ref_timeout <= 1'b1;
            finished    <= 1'b1;
          end else if (!retried && ticks == ANSWER_LIMIT) begin
            state   <= START;
            ticks   <= '0;
            spoiled <= 1'b0;
            retried <= 1'b1;
          end else if (retried) begin
            state <= SLEEP;
          end

        // only reached in track; cal_done is high between windows
        SLEEP:
          if (slot_start) begin
            state    <= START;
            ticks    <= '0;
            spoiled  <= 1'b0;
            retried  <= 1'b0;
            cal_done <= 1'b0;
          end else begin
            cal_done <= 1'b1;
          end

        default: state <= ABANDON;
      endcase
    end

  // ---------------------------------------------------------------------------
  // Ring reset release and wake-up
  // ---------------------------------------------------------------------------
  // In track the ring domain sleeps with the reference domain. It wakes two
  // ring cycles after a slot starts, and tells the reference domain so.
  logic [1:0] ring_reset_sync;
  logic       ring_rst_n;
  logic [1:0] wake_sync;
  logic       ring_run;
  logic       count_clk;

  always_ff @(posedge ring_clk or negedge cal_en)
    if (!cal_en) ring_reset_sync <= 2'b00;
    else         ring_reset_sync <= {ring_reset_sync[0], 1'b1};

  assign ring_rst_n = ring_reset_sync[1];

  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      wake_sync  <= 2'b00;
      ring_awake <= 1'b0;
    end else begin
      wake_sync  <= {wake_sync[0], busy};
      ring_awake <= wake_sync[1];
    end

  assign ring_run = !track || wake_sync[1];

  sg13g2_lgcp_1 count_gate (.GCLK(count_clk), .CLK(ring_clk), .GATE(ring_run));

  // ---------------------------------------------------------------------------
  // Synchronisers from the reference domain
  // ---------------------------------------------------------------------------
  // The heartbeat is bit 4 of the window counter. A bit toggling every
  // ref_clk period would alias to a constant at some ring frequencies.
  logic [1:0] window_sync;
  logic [2:0] heartbeat_sync;
  logic [1:0] finished_sync;

  always_ff @(posedge count_clk or negedge ring_rst_n)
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

  always_ff @(posedge count_clk or negedge ring_rst_n)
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

  always_ff @(posedge count_clk or negedge ring_rst_n)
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
