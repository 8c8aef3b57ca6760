// Lock and loss-of-lock monitor on phase_ok and the synchronised fdiv count.
module lock_monitor #(
    parameter int COUNT_WIDTH      = 16,
    parameter int WINDOW_CYCLES    = 256,
    parameter int WINDOW_TOLERANCE = 1,
    parameter int PHASE_FAIL_LIMIT = 4,
    parameter int SLIP_LIMIT       = 2
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   run,       // monitored from the next cycle on
    input  logic                   phase_ok,
    input  logic [COUNT_WIDTH-1:0] fdiv_count,
    output logic                   lock,
    output logic                   lock_set,  // lock rises at this edge
    output logic                   loss       // lock falls at this edge
);

  localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES);
  localparam int FAIL_WIDTH  = $clog2(PHASE_FAIL_LIMIT + 1);

  localparam logic signed [COUNT_WIDTH+1:0] SLIP_HIGH = (COUNT_WIDTH + 2)'(SLIP_LIMIT);
  localparam logic signed [COUNT_WIDTH+1:0] SLIP_LOW  = -SLIP_HIGH;

  logic                          active;
  logic [TIMER_WIDTH-1:0]        window_timer;
  logic [COUNT_WIDTH-1:0]        window_start;
  logic                          window_ok;        // phase_ok so far in this window
  logic                          last_window_good;
  logic [FAIL_WIDTH-1:0]         fail_run;         // consecutive cycles without phase_ok
  logic [COUNT_WIDTH-1:0]        fdiv_last;
  logic signed [COUNT_WIDTH+1:0] slip;             // fdiv edges less ref cycles since lock

  logic [COUNT_WIDTH-1:0]        window_count;
  logic                          window_end;
  logic                          window_good;
  logic signed [COUNT_WIDTH+1:0] slip_next;
  logic                          phase_loss;
  logic                          slip_loss;

  // WINDOW DECISION
  assign window_count = fdiv_count - window_start;
  assign window_end   = active && !lock && window_timer == '0;
  assign window_good  = window_ok && phase_ok
                     && window_count >= COUNT_WIDTH'(WINDOW_CYCLES - WINDOW_TOLERANCE)
                     && window_count <= COUNT_WIDTH'(WINDOW_CYCLES + WINDOW_TOLERANCE);
  assign lock_set     = window_end && window_good && last_window_good;

  // LOSS WHILE LOCKED
  assign slip_next  = slip + $signed({2'b00, fdiv_count - fdiv_last}) - 1;
  assign phase_loss = !phase_ok && fail_run == FAIL_WIDTH'(PHASE_FAIL_LIMIT - 1);
  assign slip_loss  = slip_next >= SLIP_HIGH || slip_next <= SLIP_LOW;
  assign loss       = lock && (phase_loss || slip_loss);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active           <= 1'b0;
      window_timer     <= '0;
      window_start     <= '0;
      window_ok        <= 1'b0;
      last_window_good <= 1'b0;
      lock             <= 1'b0;
      fail_run         <= '0;
      fdiv_last        <= '0;
      slip             <= '0;
    end else if (!run) begin
      active           <= 1'b0;
      last_window_good <= 1'b0;
      lock             <= 1'b0;
    end else if (!active || loss) begin
      active           <= 1'b1;
      window_timer     <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
      window_start     <= fdiv_count;
      window_ok        <= 1'b1;
      last_window_good <= 1'b0;
      lock             <= 1'b0;
    end else if (lock) begin
      fail_run  <= phase_ok ? '0 : fail_run + FAIL_WIDTH'(1);
      fdiv_last <= fdiv_count;
      slip      <= slip_next;
    end else if (window_end) begin
      window_timer     <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
      window_start     <= fdiv_count;
      window_ok        <= 1'b1;
      last_window_good <= window_good;
      if (lock_set) begin
        lock      <= 1'b1;
        fail_run  <= '0;
        fdiv_last <= fdiv_count;
        slip      <= '0;
      end
    end else begin
      window_timer <= window_timer - TIMER_WIDTH'(1);
      window_ok    <= window_ok && phase_ok;
    end
  end

endmodule
