// Control logic of the ring PLL, clocked by ref_clk.
//
// pll_ctrl holds the registers, the band search, the start-up and standby sequencer and the lock
// monitor. Enabled in automatic mode, it closes the clamp, precharges C1 for 64 cycles, searches range
// and then band from feedback edges counted with the pfd held, gives the pump 10 cycles with the ring
// running, and then releases the divider on a rising edge and the pfd on the next falling edge. Lock rises after 64 cycles with neither early nor
// late, and a lol, an accepted NDIV write or CTRL's restart bit start a new search. The codes stay through
// standby, a calibrated loop wakes without a search, and lock then stays low until 16 clean cycles.

module pll_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic       early,
  input  logic       late,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [5:0] band,
  output logic [1:0] range,
  output logic [3:0] icp,
  output logic [3:0] ndiv,
  output logic       cp_en,
  output logic       clamp,
  output logic       hold,
  output logic       osc_en,
  output logic       div_rst_n,
  output logic       pfd_rst,
  output logic       buf_en,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_NDIV   = 3'd1;
  localparam logic [2:0] ADDR_ICP    = 3'd2;
  localparam logic [2:0] ADDR_BAND   = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;

  localparam int LOCK_CYCLES      = 64;
  localparam int RELOCK_CYCLES    = 16;
  localparam int LOL_FLAGS        = 4;
  localparam int WINDOW_EDGES     = 256;
  localparam int COUNT_TOLERANCE  = 2;
  localparam int IGNORED_WINDOWS  = 2;
  localparam int HANDSHAKE_CYCLES = 16;

  localparam int PRECHARGE_CYCLES = 64;
  localparam int SETTLE_CYCLES    = 8;
  localparam int HANDOVER_CYCLES  = 8;
  localparam int COARSE_WINDOW    = 32;
  localparam int FINE_WINDOW      = 64;
  localparam int FAIL_COUNTS      = 4;
  localparam int MID_BAND         = 32;
  // cp_en biases the pump while the pfd is held. From standby its dump node needs about 10 cycles to
  // settle at code 5 and range 00 with vctrl at 0.2 V (pump start bench, ss).
  localparam int START_CYCLES     = 10;
  localparam int NEIGHBOUR_STEP   = 8;

  // Pump code for N = 2 * half_n, round(8 * N / 20)
  function automatic logic [3:0] pump_code(input logic [3:0] half_n);
    case (half_n)
      4'd6:    pump_code = 4'd5;
      4'd7:    pump_code = 4'd6;
      4'd8:    pump_code = 4'd6;
      4'd9:    pump_code = 4'd7;
      4'd10:   pump_code = 4'd8;
      4'd11:   pump_code = 4'd9;
      4'd12:   pump_code = 4'd10;
      default: pump_code = 4'd8;
    endcase
  endfunction

  logic enable, manual, automatic_mode, restart_cal;
  logic err, lol_flag;
  logic lock_q, lol_event;
  logic sleep_meta, sleep_sync;
  logic cal_request, cal_done_q, cal_fail_q;

  // Register writes

  logic write_ctrl, write_ndiv, write_icp, write_band, write_status;
  logic ndiv_valid, codes_writable;

  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign write_ndiv   = reg_we && reg_addr == ADDR_NDIV;
  assign write_icp    = reg_we && reg_addr == ADDR_ICP;
  assign write_band   = reg_we && reg_addr == ADDR_BAND;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;

  assign ndiv_valid = reg_wdata >= 8'd6 && reg_wdata <= 8'd12;

  // BAND belongs to calibration whenever the loop is enabled in automatic mode
  assign automatic_mode = enable && !manual;
  assign codes_writable = manual || !enable;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      manual      <= 1'b0;
      restart_cal <= 1'b0;
      ndiv        <= 4'd10;
      icp         <= pump_code(4'd10);
      err         <= 1'b0;
      lol_flag    <= 1'b0;
    end else begin
      restart_cal <= write_ctrl && reg_wdata[1];
      if (write_ctrl) begin
        enable <= reg_wdata[0];
        manual <= reg_wdata[2];
      end

      if (write_ndiv && ndiv_valid) begin
        ndiv <= reg_wdata[3:0];
        icp  <= pump_code(reg_wdata[3:0]);
      end else if (write_icp) begin
        icp <= reg_wdata[3:0];
      end

      if (write_ndiv && !ndiv_valid) err <= 1'b1;
      else if (write_status && reg_wdata[4]) err <= 1'b0;

      if (lol_event) lol_flag <= 1'b1;
      else if (write_status && reg_wdata[1]) lol_flag <= 1'b0;
    end
  end

  // Register reads

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {5'd0, manual, restart_cal, enable};
      ADDR_NDIV:   reg_rdata = {4'd0, ndiv};
      ADDR_ICP:    reg_rdata = {4'd0, icp};
      ADDR_BAND:   reg_rdata = {range, band};
      ADDR_STATUS: reg_rdata = {3'd0, err, cal_fail_q, cal_done_q, lol_flag, lock_q};
      default:     reg_rdata = 8'd0;
    endcase
  end

  // Sleep synchroniser

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep_meta <= 1'b0;
      sleep_sync <= 1'b0;
    end else begin
      sleep_meta <= sleep;
      sleep_sync <= sleep_meta;
    end
  end

  // Sequencer

  typedef enum logic [2:0] {
    SEQ_OFF,
    SEQ_START,
    SEQ_RUN,
    SEQ_PARK,
    SEQ_STANDBY,
    SEQ_SEARCH,
    SEQ_FAILED
  } seq_state_t;

  seq_state_t state, state_next;
  logic pump_arm, pump_on, pump_run;
  logic [3:0] start_count;
  logic search_begin, search_end, search_failed;

  // a restart acts on the write's own edge, so lock and the pump stop as the new N takes effect
  assign cal_request = automatic_mode && ((write_ctrl && reg_wdata[1]) || (write_ndiv && ndiv_valid) || lol_event);

  always_comb begin
    state_next = state;
    case (state)
      SEQ_OFF:     if (!sleep_sync && automatic_mode) state_next = SEQ_SEARCH;
                   else if (!sleep_sync) state_next = SEQ_START;
      SEQ_SEARCH:  if (sleep_sync) state_next = SEQ_PARK;
                   else if (search_end && search_failed) state_next = SEQ_FAILED;
                   else if (search_end) state_next = SEQ_START;
      SEQ_FAILED:  if (sleep_sync) state_next = SEQ_PARK;
      SEQ_START:   if (sleep_sync) state_next = SEQ_PARK;
                   else if (start_count == 4'(START_CYCLES - 1)) state_next = SEQ_RUN;
      SEQ_RUN:     if (sleep_sync) state_next = SEQ_PARK;
      SEQ_PARK:    state_next = SEQ_STANDBY;
      SEQ_STANDBY: if (!sleep_sync && automatic_mode && !cal_done_q) state_next = SEQ_SEARCH;
                   else if (!sleep_sync) state_next = SEQ_START;
      default:     state_next = SEQ_OFF;
    endcase

    // mode changes and restarts while awake; asleep, a restart only clears cal_done for the wake
    if (!sleep_sync && state != SEQ_OFF && state != SEQ_PARK && state != SEQ_STANDBY) begin
      if (automatic_mode && (cal_request || (!cal_done_q && state != SEQ_SEARCH && state != SEQ_FAILED)))
        state_next = SEQ_SEARCH;
      else if (!automatic_mode && (state == SEQ_SEARCH || state == SEQ_FAILED))
        state_next = SEQ_START;
    end
    if (!enable) state_next = SEQ_OFF;
  end

  assign search_begin = state_next == SEQ_SEARCH && (state != SEQ_SEARCH || cal_request);

  // These controls are flops of their own so that no decode glitch reaches the analog blocks.
  // pump_run below is the AND of two flops on opposite edges, which never change together.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SEQ_OFF;
      start_count <= 4'd0;
      cp_en     <= 1'b0;
      osc_en    <= 1'b0;
      buf_en    <= 1'b0;
      div_rst_n <= 1'b0;
      hold      <= 1'b0;
      clamp     <= 1'b0;
      pump_arm  <= 1'b0;
    end else begin
      state     <= state_next;
      start_count <= state_next == SEQ_START && state == SEQ_START ? start_count + 4'd1 : 4'd0;
      cp_en     <= state_next == SEQ_SEARCH || state_next == SEQ_START || state_next == SEQ_RUN;
      osc_en    <= state_next != SEQ_OFF && state_next != SEQ_STANDBY;
      buf_en    <= state_next != SEQ_OFF && state_next != SEQ_STANDBY;
      div_rst_n <= state_next == SEQ_RUN || state_next == SEQ_SEARCH || state_next == SEQ_FAILED
                   || (state_next == SEQ_PARK && div_rst_n);
      hold      <= state_next == SEQ_PARK || state_next == SEQ_STANDBY;
      clamp     <= state_next == SEQ_SEARCH || state_next == SEQ_FAILED;
      pump_arm  <= state_next == SEQ_RUN;
    end
  end

  // the pfd is released on the falling edge after the divider starts
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) pump_on <= 1'b0;
    else        pump_on <= pump_arm;
  end

  // pump_arm drops on the rising edge, so the pfd is held at once on sleep or a restart
  assign pump_run = pump_arm && pump_on;
  assign pfd_rst  = !pump_run;
  assign cal_fail = cal_fail_q;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_done_q <= 1'b0;
      cal_fail_q <= 1'b0;
    end else if (!automatic_mode || cal_request || search_begin) begin
      cal_done_q <= 1'b0;
      cal_fail_q <= 1'b0;
    end else if (state == SEQ_SEARCH && state_next == SEQ_START) begin
      cal_done_q <= 1'b1;
    end else if (state == SEQ_SEARCH && state_next == SEQ_FAILED) begin
      cal_fail_q <= 1'b1;
    end
  end

  // Flag synchronisers

  logic early_meta, early_sync, late_meta, late_sync, flag;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      early_meta <= 1'b0;
      early_sync <= 1'b0;
      late_meta  <= 1'b0;
      late_sync  <= 1'b0;
    end else begin
      early_meta <= early;
      early_sync <= early_meta;
      late_meta  <= late;
      late_sync  <= late_meta;
    end
  end

  assign flag = early_sync || late_sync;

  // Feedback edge counter in the fb_clk domain
  // Every toggle of request_level captures the edges since the last one and restarts the count.

  logic       request_level, request_meta, request_sync, acknowledge_level;
  logic [9:0] fb_count, fb_window_count;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      request_meta      <= 1'b0;
      request_sync      <= 1'b0;
      acknowledge_level <= 1'b0;
      fb_count          <= 10'd0;
      fb_window_count   <= 10'd0;
    end else begin
      request_meta <= request_level;
      request_sync <= request_meta;
      if (request_sync != acknowledge_level) begin
        fb_window_count   <= fb_count == 10'h3ff ? fb_count : fb_count + 10'd1;
        fb_count          <= 10'd0;
        acknowledge_level <= request_sync;
      end else if (fb_count != 10'h3ff) begin
        fb_count <= fb_count + 10'd1;
      end
    end
  end

  logic acknowledge_meta, acknowledge_sync, answered;
  logic monitor_toggle, search_toggle;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
      request_level    <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge_level;
      acknowledge_sync <= acknowledge_meta;
      if (monitor_toggle || search_toggle) request_level <= !request_level;
    end
  end

  assign answered = acknowledge_sync == request_level;

  // Calibration
  // Every step holds its code for 8 cycles, counts, and then gives the fb_clk domain a fixed 8 cycles to
  // hand the count over, so a search takes 624 cycles (544 when it ends at band 63) whatever the feedback
  // phase. When the kept code is 4 or more counts off its window, cal_fail rises and the logic stays there
  // with the clamp closed, the ring and divider running and the pump off, until a restart, a new enable or
  // a wake from standby begins a new search.

  typedef enum logic [1:0] {
    CAL_PRECHARGE,
    CAL_SETTLE,
    CAL_WINDOW,
    CAL_HANDOVER
  } cal_phase_t;

  cal_phase_t  cal_phase;
  logic [6:0]  cal_timer, phase_length;
  logic [3:0]  cal_step;
  logic        phase_end, window_open, window_closed;
  logic [9:0]  measured_count, last_count;
  logic        last_kept, measure_done;
  logic [10:0] neighbour_sum;
  logic [5:0]  fast_band, final_band;
  logic [9:0]  final_count;
  logic [2:0]  band_bit;
  logic [9:0]  step_window;

  always_comb begin
    case (cal_phase)
      CAL_PRECHARGE: phase_length = 7'(PRECHARGE_CYCLES - 1);
      CAL_SETTLE:    phase_length = 7'(SETTLE_CYCLES - 1);
      CAL_WINDOW:    phase_length = 7'(step_window - 10'd1);
      default:       phase_length = 7'(HANDOVER_CYCLES - 1);
    endcase
  end

  assign phase_end = state == SEQ_SEARCH && cal_timer == phase_length;

  // The window opens and closes on request toggles. A request still unanswered means that fb_clk is
  // dead or too slow, and the count is then zero.
  assign search_toggle = phase_end && answered && !cal_request
                         && (cal_phase == CAL_SETTLE || (cal_phase == CAL_WINDOW && window_open));

  assign measure_done   = phase_end && cal_phase == CAL_HANDOVER;
  assign measured_count = window_closed && answered ? fb_window_count : 10'd0;

  // steps 0 and 1 are the range bits, 2 to 7 the band bits from the top, 8 the neighbour
  assign step_window   = cal_step <= 4'd4 ? 10'(COARSE_WINDOW) : 10'(FINE_WINDOW);
  assign band_bit      = 3'(4'd7 - cal_step);
  assign fast_band     = last_kept ? band - 6'd1 : band;
  assign neighbour_sum = 11'(last_count) + 11'(measured_count);
  assign final_band    = neighbour_sum < 11'(2 * FINE_WINDOW) ? fast_band : fast_band + 6'd1;
  assign final_count   = (neighbour_sum < 11'(2 * FINE_WINDOW)) == last_kept ? last_count : measured_count;

  always_comb begin
    search_end    = 1'b0;
    search_failed = 1'b0;
    if (measure_done && cal_step == 4'd7 && measured_count > 10'(FINE_WINDOW) && band == 6'd63) begin
      search_end    = 1'b1;
      search_failed = measured_count >= 10'(FINE_WINDOW + FAIL_COUNTS);
    end else if (measure_done && cal_step == 4'(NEIGHBOUR_STEP)) begin
      search_end    = 1'b1;
      search_failed = final_count <= 10'(FINE_WINDOW - FAIL_COUNTS)
                      || final_count >= 10'(FINE_WINDOW + FAIL_COUNTS);
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_phase     <= CAL_PRECHARGE;
      cal_timer     <= 7'd0;
      cal_step      <= 4'd0;
      window_open   <= 1'b0;
      window_closed <= 1'b0;
      last_count    <= 10'd0;
      last_kept     <= 1'b0;
    end else if (search_begin) begin
      cal_phase     <= CAL_PRECHARGE;
      cal_timer     <= 7'd0;
      cal_step      <= 4'd0;
      window_open   <= 1'b0;
      window_closed <= 1'b0;
    end else if (state == SEQ_SEARCH) begin
      cal_timer <= phase_end ? 7'd0 : cal_timer + 7'd1;
      if (phase_end) begin
        case (cal_phase)
          CAL_PRECHARGE: cal_phase <= CAL_SETTLE;
          CAL_SETTLE: begin
            cal_phase   <= CAL_WINDOW;
            window_open <= answered;
          end
          CAL_WINDOW: begin
            cal_phase     <= CAL_HANDOVER;
            window_closed <= window_open && answered;
          end
          default: begin
            cal_phase <= CAL_SETTLE;
            cal_step  <= cal_step + 4'd1;
            if (cal_step == 4'd7) begin
              last_count <= measured_count;
              last_kept  <= measured_count > 10'(FINE_WINDOW);
            end
          end
        endcase
      end
    end
  end

  // Codes: the search owns range and band in automatic mode, the BAND register otherwise
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      range <= 2'b01;
      band  <= 6'(MID_BAND);
    end else if (search_begin) begin
      range <= 2'b10;
      band  <= 6'(MID_BAND);
    end else if (measure_done) begin
      case (cal_step)
        4'd0: begin
          if (measured_count > 10'(COARSE_WINDOW)) range[1] <= 1'b0;
          range[0] <= 1'b1;
        end
        4'd1: if (measured_count > 10'(COARSE_WINDOW)) range[0] <= 1'b0;
        4'd8: band <= final_band;
        default: begin
          // a slow ring drops the bit's capacitance, a fast one keeps it
          if (measured_count <= step_window) band[band_bit] <= 1'b0;
          if (cal_step != 4'd7) band[band_bit - 3'd1] <= 1'b1;
          else if (measured_count > step_window && band != 6'd63) band <= band + 6'd1;
        end
      endcase
    end else if (write_band && codes_writable) begin
      {range, band} <= reg_wdata;
    end
  end

  // Lock monitor

  logic       monitor_active, monitor_stop, warm_start, waiting;
  logic [6:0] clean_count, clean_next, lock_threshold;
  logic [15:0] flag_history;
  logic [4:0] flag_count, flag_count_next;
  logic [7:0] window_cycle;
  logic [3:0] handshake_cycle;
  logic [1:0] windows_seen;
  logic       window_done;
  logic [9:0] window_count;
  logic       flags_lost, count_lost;

  // The monitor is frozen unless the pump runs, and lock drops on the edge that sees sleep or starts a search
  assign monitor_active = pump_run && !sleep_sync && enable;
  assign monitor_stop   = !monitor_active || state_next == SEQ_SEARCH;

  assign lock_threshold  = warm_start ? 7'(RELOCK_CYCLES) : 7'(LOCK_CYCLES);
  assign clean_next      = flag ? 7'd0 : (clean_count == 7'(LOCK_CYCLES) ? clean_count : clean_count + 7'd1);
  assign flag_count_next = flag_count + 5'(flag) - 5'(flag_history[15]);
  assign flags_lost      = flag_count_next >= 5'(LOL_FLAGS);

  // A window result is either the handshake's count or zero when fb_clk did not answer
  always_comb begin
    window_done  = 1'b0;
    window_count = 10'd0;
    if (waiting && answered) begin
      window_done  = 1'b1;
      window_count = fb_window_count;
    end else if (waiting && handshake_cycle == 4'(HANDSHAKE_CYCLES - 1)) begin
      window_done = 1'b1;
    end else if (!waiting && window_cycle == 8'd255 && !answered) begin
      window_done = 1'b1;
    end
  end

  assign count_lost = window_done && windows_seen == 2'(IGNORED_WINDOWS)
                      && (window_count <= 10'(WINDOW_EDGES - COUNT_TOLERANCE)
                          || window_count >= 10'(WINDOW_EDGES + COUNT_TOLERANCE));

  assign lol_event = monitor_active && lock_q && (flags_lost || count_lost);

  // A request still unanswered from the last window means fb_clk is dead, so none is sent
  assign monitor_toggle = !monitor_stop && window_cycle == 8'd255 && !waiting && answered;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_q          <= 1'b0;
      warm_start      <= 1'b0;
      clean_count     <= 7'd0;
      flag_history    <= 16'd0;
      flag_count      <= 5'd0;
      window_cycle    <= 8'd0;
      windows_seen    <= 2'd0;
      waiting         <= 1'b0;
      handshake_cycle <= 4'd0;
    end else if (monitor_stop) begin
      lock_q          <= 1'b0;
      clean_count     <= 7'd0;
      flag_history    <= 16'd0;
      flag_count      <= 5'd0;
      window_cycle    <= 8'd0;
      windows_seen    <= 2'd0;
      waiting         <= 1'b0;
      handshake_cycle <= 4'd0;
      if (!enable || state == SEQ_SEARCH) warm_start <= 1'b0;
      else if (sleep_sync && lock_q) warm_start <= 1'b1;
    end else begin
      flag_history <= {flag_history[14:0], flag};
      flag_count   <= flag_count_next;

      if (lol_event) begin
        lock_q      <= 1'b0;
        clean_count <= 7'd0;
      end else begin
        clean_count <= clean_next;
        if (!lock_q && clean_next >= lock_threshold) begin
          lock_q     <= 1'b1;
          warm_start <= 1'b0;
        end
      end

      window_cycle <= window_cycle + 8'd1;
      if (window_done && windows_seen != 2'(IGNORED_WINDOWS)) windows_seen <= windows_seen + 2'd1;

      if (monitor_toggle) begin
        waiting         <= 1'b1;
        handshake_cycle <= 4'd0;
      end else if (waiting) begin
        if (window_done) waiting <= 1'b0;
        handshake_cycle <= handshake_cycle + 4'd1;
      end
    end
  end

  assign lock = lock_q;
  assign lol  = lol_flag;

endmodule
