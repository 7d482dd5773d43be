module fwdclk_seq #(
  parameter int BIAS_CYCLES = 64,
  parameter int FORCE_CYCLES = 25,
  parameter int BAND_SETTLE = 2,
  parameter int TAP_SETTLE = 16,
  parameter int N_WAIT = 64,
  parameter int SEARCH_PERIODS = 16,
  parameter int TRIM_PERIODS = 64,
  parameter int TRIM_GAIN = 684,
  parameter int PRESET_CYCLES = 40,
  parameter int LOCK_TIMEOUT = 1000,
  parameter int COUNT_BITS = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  band_ovr,
  input  logic                  trim_ovr,
  input  logic [3:0]            band_reg,
  input  logic [4:0]            trim_reg,
  input  logic [4:0]            ndiv,
  input  logic                  wrote,
  input  logic                  restart,
  input  logic                  restart_bottom,
  input  logic                  n_written,
  input  logic                  n_settled,
  input  logic                  count_busy,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  lock_ref,
  input  logic                  stalled,
  output logic                  count_start,
  output logic [6:0]            count_periods,
  output logic                  en,
  output logic [3:0]            band,
  output logic [4:0]            trim,
  output logic                  force_vctrl,
  output logic [1:0]            sel,
  output logic                  dump,
  output logic                  closed,
  output logic                  locked,
  output logic [2:0]            state_code,
  output logic [3:0]            err,
  output logic                  found_valid,
  output logic [3:0]            found_band,
  output logic [4:0]            found_n
);
  localparam logic [1:0] VMID = 2'd0, V1 = 2'd1, V2 = 2'd2;
  localparam int LONGEST = LOCK_TIMEOUT > BIAS_CYCLES + N_WAIT + FORCE_CYCLES + TAP_SETTLE ?
                           LOCK_TIMEOUT : BIAS_CYCLES + N_WAIT + FORCE_CYCLES + TAP_SETTLE;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);

  typedef enum logic [3:0] {
    OFF, BIAS, FORCE,
    SEARCH_SETTLE, SEARCH_COUNT, END_SETTLE, END_COUNT,
    LOW_SETTLE, LOW_COUNT, HIGH_SETTLE, HIGH_COUNT, FIT, PRESET,
    CLOSE, LOCKED, ERROR
  } state_t;

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic first, up, from_bottom, retried;
  logic [3:0] last_band;
  logic [COUNT_BITS-1:0] last_count, low_count, mid_count;
  logic trim_start, trim_done;
  logic [4:0] trim_code;
  logic [1:0] close_tap, found_tap;

  logic [2:0] b;
  logic [COUNT_BITS-1:0] target, end_distance, mid_distance;
  logic below, above, dir_up, reached, at_end, keep_this, settled;
  logic [3:0] pick_band;
  logic [1:0] pick_tap;
  logic refuse_band;

  // search and trim arithmetic
  assign b = ndiv[4:2];
  assign target = COUNT_BITS'(2 * SEARCH_PERIODS) * b;
  assign below = count < target;
  assign above = count > target;
  assign dir_up = first ? below : up;
  assign reached = dir_up ? !below : !above;
  assign at_end = dir_up ? band == 4'd15 : band == 4'd0;
  assign keep_this = dir_up ? count - target <= target - last_count : target - count <= last_count - target;
  assign end_distance = count > target ? count - target : target - count;
  assign mid_distance = mid_count > target ? mid_count - target : target - mid_count;

  // band and tap that the search settles on this cycle, or the last search's in FORCE. BAND_OVR may move the
  // band by at most one above it, because a faster ring can run beyond the divider's reach and count as slower.
  always_comb begin
    case (state)
      SEARCH_COUNT: begin
        pick_band = first || keep_this ? band : last_band;
        pick_tap = VMID;
      end
      END_COUNT: begin
        pick_band = band;
        pick_tap = end_distance < mid_distance ? sel : VMID;
      end
      default: begin
        pick_band = found_band;
        pick_tap = found_tap;
      end
    endcase
    refuse_band = band_ovr && {1'b0, band_reg} > {1'b0, pick_band} + 5'd1;
  end

  always_comb
    case (state)
      SEARCH_SETTLE: settled = timer >= TIMER_BITS'(BAND_SETTLE);
      END_SETTLE, LOW_SETTLE, HIGH_SETTLE: settled = timer >= TIMER_BITS'(TAP_SETTLE);
      default: settled = 1'b0;
    endcase

  assign count_start = settled && !count_busy;
  assign count_periods = state == LOW_SETTLE || state == HIGH_SETTLE ? 7'(TRIM_PERIODS) : 7'(SEARCH_PERIODS);

  assign trim_start = state == HIGH_COUNT && count_done;

  fwdclk_trim #(.TRIM_GAIN(TRIM_GAIN), .COUNT_BITS(COUNT_BITS)) trim_rule (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .count_low(low_count), .count_high(count), .b(b),
    .done(trim_done), .code(trim_code));

  always_ff @(posedge clk or negedge rst_n) begin : step
    state_t next;
    logic again, take, failed;
    logic [1:0] take_tap;
    next = state;
    again = 1'b0;
    failed = 1'b0;
    take = 1'b0;
    take_tap = VMID;

    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      first <= 1'b1;
      up <= 1'b1;
      from_bottom <= 1'b1;
      retried <= 1'b0;
      last_band <= '0;
      last_count <= '0;
      low_count <= '0;
      mid_count <= '0;
      close_tap <= VMID;
      found_valid <= 1'b0;
      found_band <= '0;
      found_n <= '0;
      found_tap <= VMID;
      band <= '0;
      trim <= 5'd16;
      err <= '0;
      en <= 1'b0;
      force_vctrl <= 1'b1;
      dump <= 1'b1;
      sel <= VMID;
      closed <= 1'b0;
      locked <= 1'b0;
      state_code <= 3'd0;
    end else begin
      case (state)
        BIAS:
          if (timer >= TIMER_BITS'(BIAS_CYCLES - 1)) next = FORCE;

        // a code bound for the swallow counters is waited for, but not forever, so that a
        // divider that gives no FDIV ends in a search error rather than a hang
        FORCE:
          if (timer >= TIMER_BITS'(FORCE_CYCLES - 1) && (n_settled || timer >= TIMER_BITS'(N_WAIT - 1))) begin
            if (band_ovr && found_valid && found_n == ndiv)
              take = 1'b1;
            else begin
              if (from_bottom) band <= '0;
              from_bottom <= 1'b0;
              first <= 1'b1;
              next = SEARCH_SETTLE;
            end
          end

        SEARCH_SETTLE, END_SETTLE, LOW_SETTLE, HIGH_SETTLE:
          if (count_start) next = state_t'(state + 4'd1);

        // band search
        SEARCH_COUNT:
          if (count_done) begin
            up <= dir_up;
            if (reached)
              take = 1'b1;
            else if (at_end) begin
              first <= 1'b0;
              mid_count <= count;
              sel <= dir_up ? V2 : V1;
              next = END_SETTLE;
            end else begin
              first <= 1'b0;
              last_band <= band;
              last_count <= count;
              band <= dir_up ? band + 4'd1 : band - 4'd1;
              next = SEARCH_SETTLE;
            end
          end

        // the end band counted once more at V2 (or V1) before the reference is called
        // unreachable
        END_COUNT:
          if (count_done) begin
            if (reached)
              take = 1'b1;
            else begin
              err <= up ? 4'b0001 : 4'b0010;
              next = ERROR;
            end
          end

        // trim
        LOW_COUNT:
          if (count_done) begin
            low_count <= count;
            next = HIGH_SETTLE;
          end

        HIGH_COUNT:
          if (count_done) next = FIT;

        // pump code with (24 + code) times the count slope nearest TRIM_GAIN times B
        FIT:
          if (trim_done) begin
            trim <= trim_code;
            next = PRESET;
          end

        // the closing tap forced for eight time constants of the VZ force (20 ns), so the close starts from
        // the tap's own frequency whatever tap the trim left
        PRESET:
          if (timer >= TIMER_BITS'(PRESET_CYCLES - 1)) next = CLOSE;

        // loop closed; lock is taken only from a running divider, since the detector holds its flag without FDIV
        CLOSE:
          if (lock_ref && !stalled)
            next = LOCKED;
          else if (timer >= TIMER_BITS'(LOCK_TIMEOUT - 1))
            failed = 1'b1;

        // a stalled divider counts as a failed lock, so a dead ring ends in ERR[2]; the retry is forgiven once
        // lock has held for LOCK_TIMEOUT cycles
        LOCKED: begin
          if (timer >= TIMER_BITS'(LOCK_TIMEOUT - 1)) retried <= 1'b0;
          if (stalled)
            failed = 1'b1;
          else if (!lock_ref)
            next = FORCE;
        end

        default: ;
      endcase

      // a failed close or a stalled divider: one more search, then ERR[2]
      if (failed) begin
        if (retried) begin
          err <= 4'b0100;
          next = ERROR;
        end else begin
          retried <= 1'b1;
          next = FORCE;
        end
      end

      // band taken from the search, or from BAND_OVR when it is at most one band above the search's band
      if (take) begin
        // the search's own record, which nothing else writes
        if (state != FORCE) begin
          found_valid <= 1'b1;
          found_band <= pick_band;
          found_n <= ndiv;
          found_tap <= pick_tap;
        end
        if (refuse_band) begin
          band <= pick_band;
          err <= 4'b1000;
          next = ERROR;
        end else begin
          band <= band_ovr ? band_reg : pick_band;
          take_tap = band_ovr && band_reg != pick_band ? VMID : pick_tap;
          close_tap <= take_tap;
          if (trim_ovr) begin
            trim <= trim_reg;
            next = PRESET;
          end else
            next = LOW_SETTLE;
        end
      end

      // register events
      if (!enable || state == OFF || n_written || state == ERROR && wrote) found_valid <= 1'b0;
      if (!enable) begin
        next = OFF;
        err <= '0;
        retried <= 1'b0;
      end else if (state == OFF) begin
        next = BIAS;
        from_bottom <= 1'b1;
      end else if (state == ERROR && wrote) begin
        next = FORCE;
        from_bottom <= 1'b1;
        err <= '0;
        retried <= 1'b0;
      end else if (restart && state != BIAS && state != ERROR) begin
        next = FORCE;
        again = 1'b1;
        retried <= 1'b0;
        if (restart_bottom) from_bottom <= 1'b1;
      end

      if (next != state || again) timer <= '0;
      else if (timer != '1) timer <= timer + 1'b1;
      state <= next;

      // the ring stays enabled one cycle past the output gate, so that the retime flop closes the
      // gate on a whole clock pulse before the ring stop clears it
      en <= next != OFF || state != OFF;
      force_vctrl <= next != CLOSE && next != LOCKED;
      dump <= next != CLOSE && next != LOCKED;
      closed <= next == CLOSE || next == LOCKED;
      locked <= next == LOCKED;
      case (next)
        END_SETTLE, END_COUNT: ;  // tap chosen on entry
        LOW_SETTLE, LOW_COUNT: sel <= V1;
        HIGH_SETTLE, HIGH_COUNT: sel <= V2;
        PRESET: sel <= take ? take_tap : close_tap;
        CLOSE, LOCKED: ;  // kept, since it has no effect once the force is released
        default: sel <= VMID;
      endcase

      // status code
      case (next)
        OFF: state_code <= 3'd0;
        BIAS: state_code <= 3'd1;
        FORCE: state_code <= 3'd2;
        SEARCH_SETTLE, SEARCH_COUNT, END_SETTLE, END_COUNT: state_code <= 3'd3;
        LOW_SETTLE, LOW_COUNT, HIGH_SETTLE, HIGH_COUNT, FIT, PRESET: state_code <= 3'd4;
        CLOSE: state_code <= 3'd5;
        LOCKED: state_code <= 3'd6;
        default: state_code <= 3'd7;
      endcase
    end
  end
endmodule
