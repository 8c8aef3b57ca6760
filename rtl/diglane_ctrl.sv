// Calibration sequencer and top of the Diglane PLL control logic.
module diglane_ctrl #(
    parameter int BIAS_CYCLES        = 256,
    parameter int FORCE_CYCLES       = 64,
    parameter int BAND_SETTLE_CYCLES = 16,
    parameter int SEARCH_CYCLES      = 256,
    parameter int SEARCH_TARGET      = 256,
    parameter int SEARCH_LIMIT       = 32,
    parameter int TRIM_SETTLE_CYCLES = 64,
    parameter int TRIM_CYCLES        = 1024,
    parameter int TRIM_TRIAL         = 4,
    parameter int TRIM_NUMERATOR     = 929,   // half counts
    parameter int KCOUNT_MIN         = 8,
    parameter int LOCK_WINDOW        = 256,
    parameter int LOCK_TOLERANCE     = 1,
    parameter int PHASE_FAIL_LIMIT   = 4,
    parameter int SLIP_LIMIT         = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        phase_ok,

    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        en,
    output logic [4:0]  band,
    output logic [4:0]  icp,
    output logic [4:0]  ratio,
    output logic        cp_en,
    output logic        force_c1,
    output logic [1:0]  fsel,
    output logic        trim,
    output logic        lock
);

  localparam int COUNT_WIDTH  = 16;
  localparam int DIVIDE_WIDTH = COUNT_WIDTH + 2;

  function automatic int longest(input int first, input int second, input int third, input int fourth);
    int result;
    result = first > second ? first : second;
    result = result > third ? result : third;
    return result > fourth ? result : fourth;
  endfunction

  localparam int TIMER_WIDTH = $clog2(longest(BIAS_CYCLES, FORCE_CYCLES, TRIM_CYCLES,
                                              longest(SEARCH_CYCLES, BAND_SETTLE_CYCLES, TRIM_SETTLE_CYCLES, 1)));

  typedef enum logic [3:0] {
    STATE_BIAS      = 4'd0,
    STATE_FORCE     = 4'd1,
    STATE_SEARCH    = 4'd2,
    STATE_NEIGHBOUR = 4'd3,
    STATE_TRIM_LOW  = 4'd4,
    STATE_TRIM_HIGH = 4'd5,
    STATE_CLOSE     = 4'd6,
    STATE_LOCK_WAIT = 4'd7,
    STATE_LOCKED    = 4'd8,
    STATE_FAIL      = 4'd9,
    STATE_MANUAL    = 4'd10
  } state_t;

  // Sub-steps of the neighbour count and of the trim's high count
  localparam logic [1:0] STEP_BASE   = 2'd0;  // band itself, when no trial counted it
  localparam logic [1:0] STEP_ABOVE  = 2'd1;  // band + 1
  localparam logic [1:0] STEP_DECIDE = 2'd2;
  localparam logic [1:0] STEP_COUNT  = 2'd0;
  localparam logic [1:0] STEP_CHECK  = 2'd1;
  localparam logic [1:0] STEP_DIVIDE = 2'd2;

  logic clk;
  logic rst_sync_n;
  logic fdiv_rst_n;

  assign clk  = ref_clk;
  assign fsel = 2'd1;

  // RESETS
  reset_sync ref_reset (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_sync_n)
  );

  reset_sync fdiv_reset (
      .clk       (fdiv),
      .rst_n     (rst_n),
      .rst_sync_n(fdiv_rst_n)
  );

  // FDIV COUNT
  logic [COUNT_WIDTH-1:0] fdiv_gray;
  logic [COUNT_WIDTH-1:0] fdiv_count;

  fdiv_counter #(
      .WIDTH(COUNT_WIDTH)
  ) counter (
      .fdiv (fdiv),
      .rst_n(fdiv_rst_n),
      .gray (fdiv_gray)
  );

  gray_sync #(
      .WIDTH(COUNT_WIDTH)
  ) crossing (
      .clk       (clk),
      .rst_n     (rst_sync_n),
      .gray_async(fdiv_gray),
      .count     (fdiv_count)
  );

  // REGISTERS
  state_t                 state;
  state_t                 state_next;
  logic                   ctrl_en;
  logic                   manual;
  logic                   restart;
  logic                   ratio_changed;
  logic [4:0]             band_override;
  logic [4:0]             icp_override;
  logic [COUNT_WIDTH-1:0] kcount;
  logic                   monitor_run;
  logic                   lock_set;
  logic                   loss;
  logic                   cal_done;
  logic                   cal_fail;

  assign cal_done = state == STATE_CLOSE || state == STATE_LOCK_WAIT || state == STATE_LOCKED;
  assign cal_fail = state == STATE_FAIL;

  ctrl_regs registers (
      .clk          (clk),
      .rst_n        (rst_sync_n),
      .reg_write    (reg_write),
      .reg_addr     (reg_addr),
      .reg_wdata    (reg_wdata),
      .reg_rdata    (reg_rdata),
      .lock         (lock),
      .loss         (loss),
      .cal_done     (cal_done),
      .cal_fail     (cal_fail),
      .state        (state),
      .band_in_use  (band),
      .icp_in_use   (icp),
      .kcount       (kcount),
      .ctrl_en      (ctrl_en),
      .manual       (manual),
      .restart      (restart),
      .ratio_changed(ratio_changed),
      .ratio        (ratio),
      .band_override(band_override),
      .icp_override (icp_override)
  );

  assign en = ctrl_en;

  // LOCK MONITOR
  // The monitor follows the next state, so that lock falls on the same edge as the state that leaves lock.
  assign monitor_run = state_next == STATE_CLOSE || state_next == STATE_LOCK_WAIT || state_next == STATE_LOCKED
                    || state_next == STATE_MANUAL;

  lock_monitor #(
      .COUNT_WIDTH     (COUNT_WIDTH),
      .WINDOW_CYCLES   (LOCK_WINDOW),
      .WINDOW_TOLERANCE(LOCK_TOLERANCE),
      .PHASE_FAIL_LIMIT(PHASE_FAIL_LIMIT),
      .SLIP_LIMIT      (SLIP_LIMIT)
  ) monitor (
      .clk       (clk),
      .rst_n     (rst_sync_n),
      .run       (monitor_run),
      .phase_ok  (phase_ok),
      .fdiv_count(fdiv_count),
      .lock      (lock),
      .lock_set  (lock_set),
      .loss      (loss)
  );

  // TRIM DIVISION
  logic                    divide_start;
  logic                    divide_done;
  logic [DIVIDE_WIDTH-1:0] quotient;

  trim_divide #(
      .WIDTH(DIVIDE_WIDTH)
  ) divider (
      .clk     (clk),
      .rst_n   (rst_sync_n),
      .start   (divide_start),
      .dividend(DIVIDE_WIDTH'(TRIM_NUMERATOR) + {2'b00, kcount}),
      .divisor ({1'b0, kcount, 1'b0}),
      .done    (divide_done),
      .quotient(quotient)
  );

  // SEQUENCER STATE
  logic [TIMER_WIDTH-1:0] timer,          timer_next;
  logic                   counting,       counting_next;   // settle over, fdiv being counted
  logic [COUNT_WIDTH-1:0] snapshot,       snapshot_next;
  logic [2:0]             bit_index,      bit_index_next;
  logic [4:0]             band_base,      band_base_next;  // bits kept so far
  logic                   base_counted,   base_counted_next;
  logic [COUNT_WIDTH-1:0] base_count,     base_count_next;
  logic [COUNT_WIDTH-1:0] above_count,    above_count_next;
  logic [COUNT_WIDTH-1:0] count0,         count0_next;
  logic [COUNT_WIDTH-1:0] kcount_next;
  logic [1:0]             step,           step_next;
  logic [4:0]             band_code,      band_next;
  logic [4:0]             icp_code,       icp_next;

  logic [COUNT_WIDTH-1:0] measured;
  logic                   timer_done;
  logic                   measure_done;
  logic [TIMER_WIDTH-1:0] count_cycles;
  logic [COUNT_WIDTH-1:0] base_distance;
  logic [COUNT_WIDTH-1:0] above_distance;
  logic                   keep_above;
  logic                   quotient_legal;
  logic [4:0]             quotient_code;

  function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count);
    return count >= COUNT_WIDTH'(SEARCH_TARGET) ? count - COUNT_WIDTH'(SEARCH_TARGET)
                                                : COUNT_WIDTH'(SEARCH_TARGET) - count;
  endfunction

  assign measured       = fdiv_count - snapshot;
  assign timer_done     = timer == '0;
  assign measure_done   = counting && timer_done;
  assign count_cycles   = state == STATE_TRIM_LOW || state == STATE_TRIM_HIGH ? TIMER_WIDTH'(TRIM_CYCLES - 1)
                                                                               : TIMER_WIDTH'(SEARCH_CYCLES - 1);
  assign base_distance  = distance(base_count);
  assign above_distance = distance(above_count);
  assign keep_above     = band_base != 5'd31 && above_distance < base_distance;
  assign quotient_legal = quotient >= DIVIDE_WIDTH'(1) && quotient <= DIVIDE_WIDTH'(31);
  assign quotient_code  = quotient[4:0];

  always_comb begin
    state_next        = state;
    timer_next        = timer;
    counting_next     = counting;
    snapshot_next     = snapshot;
    bit_index_next    = bit_index;
    band_base_next    = band_base;
    base_counted_next = base_counted;
    base_count_next   = base_count;
    above_count_next  = above_count;
    count0_next       = count0;
    kcount_next       = kcount;
    step_next         = step;
    band_next         = band_code;
    icp_next          = icp_code;
    divide_start      = 1'b0;

    // Shared settle and count timer
    if (!timer_done) begin
      timer_next = timer - TIMER_WIDTH'(1);
    end else if (!counting) begin
      counting_next = 1'b1;
      timer_next    = count_cycles;
      snapshot_next = fdiv_count;
    end

    if (!ctrl_en) begin
      state_next    = STATE_BIAS;
      timer_next    = TIMER_WIDTH'(BIAS_CYCLES - 1);
      counting_next = 1'b0;
    end else if (state == STATE_BIAS) begin
      counting_next = 1'b0;
      if (timer_done) begin
        if (manual) state_next = STATE_MANUAL;
        else begin
          state_next = STATE_FORCE;
          icp_next   = 5'(TRIM_TRIAL);
        end
        timer_next = TIMER_WIDTH'(FORCE_CYCLES - 1);
      end
    end else if (manual) begin
      state_next = STATE_MANUAL;
    end else if (state == STATE_MANUAL || restart || ratio_changed || loss) begin
      state_next    = STATE_FORCE;
      icp_next      = 5'(TRIM_TRIAL);
      timer_next    = TIMER_WIDTH'(FORCE_CYCLES - 1);
      counting_next = 1'b0;
    end else begin
      case (state)
        STATE_FORCE: begin
          counting_next = 1'b0;
          if (timer_done) begin
            state_next        = STATE_SEARCH;
            bit_index_next    = 3'd4;
            band_base_next    = 5'd0;
            base_counted_next = 1'b0;
            band_next         = 5'b10000;
            timer_next        = TIMER_WIDTH'(BAND_SETTLE_CYCLES - 1);
          end
        end

        STATE_SEARCH: begin
          if (measure_done) begin
            if (measured >= COUNT_WIDTH'(SEARCH_TARGET)) begin
              band_base_next    = band_code;
              base_counted_next = 1'b1;
              base_count_next   = measured;
            end
            counting_next = 1'b0;
            timer_next    = TIMER_WIDTH'(BAND_SETTLE_CYCLES - 1);
            if (bit_index != 3'd0) begin
              bit_index_next = bit_index - 3'd1;
              band_next      = band_base_next | (5'd1 << (bit_index - 3'd1));
            end else begin
              state_next = STATE_NEIGHBOUR;
              if (!base_counted_next) begin
                step_next = STEP_BASE;
                band_next = band_base_next;
              end else if (band_base_next != 5'd31) begin
                step_next = STEP_ABOVE;
                band_next = band_base_next + 5'd1;
              end else begin
                step_next = STEP_DECIDE;
              end
            end
          end
        end

        STATE_NEIGHBOUR: begin
          if (step == STEP_DECIDE) begin
            if ((keep_above ? above_distance : base_distance) > COUNT_WIDTH'(SEARCH_LIMIT)) begin
              state_next = STATE_FAIL;
            end else begin
              state_next    = STATE_TRIM_LOW;
              band_next     = keep_above ? band_base + 5'd1 : band_base;
              counting_next = 1'b0;
              timer_next    = TIMER_WIDTH'(BAND_SETTLE_CYCLES - 1);
            end
          end else if (measure_done) begin
            counting_next = 1'b0;
            timer_next    = TIMER_WIDTH'(BAND_SETTLE_CYCLES - 1);
            if (step == STEP_BASE) begin
              base_count_next = measured;
              step_next       = STEP_ABOVE;
              band_next       = band_base + 5'd1;
            end else begin
              above_count_next = measured;
              step_next        = STEP_DECIDE;
            end
          end
        end

        STATE_TRIM_LOW: begin
          if (measure_done) begin
            state_next    = STATE_TRIM_HIGH;
            count0_next   = measured;
            step_next     = STEP_COUNT;
            counting_next = 1'b0;
            timer_next    = TIMER_WIDTH'(TRIM_SETTLE_CYCLES - 1);
          end
        end

        STATE_TRIM_HIGH: begin
          case (step)
            STEP_COUNT: begin
              if (measure_done) begin
                kcount_next = measured - count0;
                step_next   = STEP_CHECK;
              end
            end
            STEP_CHECK: begin
              if ($signed(kcount) < $signed(COUNT_WIDTH'(KCOUNT_MIN))) begin
                state_next = STATE_FAIL;
              end else begin
                divide_start = 1'b1;
                step_next    = STEP_DIVIDE;
              end
            end
            default: begin
              if (divide_done) begin
                if (quotient_legal) begin
                  state_next = STATE_CLOSE;
                  icp_next   = quotient_code;
                end else begin
                  state_next = STATE_FAIL;
                end
              end
            end
          endcase
        end

        STATE_CLOSE: state_next = STATE_LOCK_WAIT;

        STATE_LOCK_WAIT: if (lock_set) state_next = STATE_LOCKED;

        STATE_LOCKED, STATE_FAIL: ;

        default: begin
          state_next = STATE_BIAS;
          timer_next = TIMER_WIDTH'(BIAS_CYCLES - 1);
        end
      endcase
    end
  end

  // SEQUENCER REGISTERS
  // The analog controls are decoded from the next state and registered, so that they never glitch. icp holds the
  // trim's trial code from the force step on: the trim's high count opens the pump's amplifier, so vgp must have
  // balanced at that code in the states before it.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state        <= STATE_BIAS;
      timer        <= TIMER_WIDTH'(BIAS_CYCLES - 1);
      counting     <= 1'b0;
      snapshot     <= '0;
      bit_index    <= '0;
      band_base    <= '0;
      base_counted <= 1'b0;
      base_count   <= '0;
      above_count  <= '0;
      count0       <= '0;
      kcount       <= '0;
      step         <= '0;
      band_code    <= 5'd0;
      icp_code     <= 5'd15;
      band         <= 5'd0;
      icp          <= 5'd15;
      force_c1      <= 1'b0;
      trim         <= 1'b0;
      cp_en        <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      counting     <= counting_next;
      snapshot     <= snapshot_next;
      bit_index    <= bit_index_next;
      band_base    <= band_base_next;
      base_counted <= base_counted_next;
      base_count   <= base_count_next;
      above_count  <= above_count_next;
      count0       <= count0_next;
      kcount       <= kcount_next;
      step         <= step_next;
      band_code    <= band_next;
      icp_code     <= icp_next;
      band         <= state_next == STATE_MANUAL ? band_override : band_next;
      icp          <= state_next == STATE_MANUAL ? icp_override : icp_next;
      force_c1      <= state_next == STATE_FORCE || state_next == STATE_SEARCH || state_next == STATE_NEIGHBOUR
                   || state_next == STATE_TRIM_LOW || state_next == STATE_TRIM_HIGH;
      trim         <= state_next == STATE_TRIM_HIGH;
      cp_en        <= state_next == STATE_CLOSE || state_next == STATE_LOCK_WAIT || state_next == STATE_LOCKED
                   || state_next == STATE_MANUAL;
    end
  end

endmodule
