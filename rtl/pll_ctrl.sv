// Control logic of the ring PLL, clocked by ref_clk.
//
// pll_ctrl holds the register block, the start-up and standby sequencer, and the lock monitor.
// The sequencer starts the ring first, releases the divider on a rising ref_clk edge and then
// releases the pfd and pump on the following falling edge, so no stale up pulse is pumped. The lock
// monitor counts clean cycles from the pfd's early and late flags and checks the feedback frequency
// by counting fb_clk edges over 256 reference cycles through a handshake that times out when fb_clk
// is dead. In this first cut only manual codes run the loop: with enable set and manual codes clear
// the loop is held idle (as when disabled), cal_done stays low and cal_fail is never raised.
//
// lock rises after 64 consecutive reference cycles with neither early nor late sampled high. It
// falls together with cp_en on the ref_clk edge that sees the synchronised sleep, and after a wake
// from a locked standby it stays low until 16 consecutive clean cycles have passed with the pump
// running, so a client that waits for lock never starts on an unsettled clock.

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

  logic enable, manual, restart_cal;
  logic err, lol_flag;
  logic lock_q, lol_event;
  logic sleep_meta, sleep_sync;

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
  assign codes_writable = manual || !enable;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      manual      <= 1'b0;
      restart_cal <= 1'b0;
      ndiv        <= 4'd10;
      icp         <= pump_code(4'd10);
      range       <= 2'b01;
      band        <= 6'd32;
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

      if (write_band && codes_writable) {range, band} <= reg_wdata;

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
      ADDR_STATUS: reg_rdata = {3'd0, err, cal_fail, 1'b0, lol_flag, lock_q};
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
    SEQ_STANDBY
  } seq_state_t;

  seq_state_t state, state_next;
  logic run_request;
  logic pump_arm, pump_on;

  assign run_request = enable && manual;

  always_comb begin
    state_next = state;
    case (state)
      SEQ_OFF:     if (!sleep_sync) state_next = SEQ_START;
      SEQ_START:   if (sleep_sync) state_next = SEQ_PARK;
                   else state_next = SEQ_RUN;
      SEQ_RUN:     if (sleep_sync) state_next = SEQ_PARK;
      SEQ_PARK:    state_next = SEQ_STANDBY;
      SEQ_STANDBY: if (!sleep_sync) state_next = SEQ_START;
      default:     state_next = SEQ_OFF;
    endcase
    if (!run_request) state_next = SEQ_OFF;
  end

  // These controls are flops of their own so that no decode glitch reaches the analog blocks.
  // cp_en below is the AND of two flops on opposite edges, which never change together.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SEQ_OFF;
      osc_en    <= 1'b0;
      buf_en    <= 1'b0;
      div_rst_n <= 1'b0;
      hold      <= 1'b0;
      pump_arm  <= 1'b0;
    end else begin
      state     <= state_next;
      osc_en    <= state_next == SEQ_START || state_next == SEQ_RUN || state_next == SEQ_PARK;
      buf_en    <= state_next == SEQ_START || state_next == SEQ_RUN || state_next == SEQ_PARK;
      div_rst_n <= state_next == SEQ_RUN || (state_next == SEQ_PARK && div_rst_n);
      hold      <= state_next == SEQ_PARK || state_next == SEQ_STANDBY;
      pump_arm  <= state_next == SEQ_RUN;
    end
  end

  // pfd and pump release on the falling edge after the divider starts
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) pump_on <= 1'b0;
    else        pump_on <= pump_arm;
  end

  // pump_arm drops on the rising edge, so cp_en stops at once on sleep
  assign cp_en    = pump_arm && pump_on;
  assign pfd_rst  = !cp_en;
  assign clamp    = 1'b0;
  assign cal_fail = 1'b0;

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

  // Lock monitor

  logic       monitor_stop, warm_start;
  logic       acknowledge_meta, acknowledge_sync, waiting;
  logic [6:0] clean_count, clean_next, lock_threshold;
  logic [15:0] flag_history;
  logic [4:0] flag_count, flag_count_next;
  logic [7:0] window_cycle;
  logic [3:0] handshake_cycle;
  logic [1:0] windows_seen;
  logic       window_done;
  logic [9:0] window_count;
  logic       flags_lost, count_lost;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge_level;
      acknowledge_sync <= acknowledge_meta;
    end
  end

  // The monitor is frozen unless the pump runs, and lock drops on the edge that sees sleep
  assign monitor_stop = !cp_en || sleep_sync || !run_request;

  assign lock_threshold  = warm_start ? 7'(RELOCK_CYCLES) : 7'(LOCK_CYCLES);
  assign clean_next      = flag ? 7'd0 : (clean_count == 7'(LOCK_CYCLES) ? clean_count : clean_count + 7'd1);
  assign flag_count_next = flag_count + 5'(flag) - 5'(flag_history[15]);
  assign flags_lost      = flag_count_next >= 5'(LOL_FLAGS);

  // A window result is either the handshake's count or zero when fb_clk did not answer
  always_comb begin
    window_done  = 1'b0;
    window_count = 10'd0;
    if (waiting && acknowledge_sync == request_level) begin
      window_done  = 1'b1;
      window_count = fb_window_count;
    end else if (waiting && handshake_cycle == 4'(HANDSHAKE_CYCLES - 1)) begin
      window_done = 1'b1;
    end else if (!waiting && window_cycle == 8'd255 && acknowledge_sync != request_level) begin
      window_done = 1'b1;
    end
  end

  assign count_lost = window_done && windows_seen == 2'(IGNORED_WINDOWS)
                      && (window_count <= 10'(WINDOW_EDGES - COUNT_TOLERANCE)
                          || window_count >= 10'(WINDOW_EDGES + COUNT_TOLERANCE));

  assign lol_event = !monitor_stop && lock_q && (flags_lost || count_lost);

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
      request_level   <= 1'b0;
    end else if (monitor_stop) begin
      lock_q          <= 1'b0;
      clean_count     <= 7'd0;
      flag_history    <= 16'd0;
      flag_count      <= 5'd0;
      window_cycle    <= 8'd0;
      windows_seen    <= 2'd0;
      waiting         <= 1'b0;
      handshake_cycle <= 4'd0;
      if (!run_request) warm_start <= 1'b0;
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

      // A request still unanswered from the last window means fb_clk is dead, so none is sent
      if (window_cycle == 8'd255 && !waiting && acknowledge_sync == request_level) begin
        request_level   <= !request_level;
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
