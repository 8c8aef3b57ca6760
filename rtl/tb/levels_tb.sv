// Analog control levels of every sequencer state, case by case, printed for the analog benches.
`timescale 1ps / 1fs
module levels_tb;

  localparam int REF_HALF    = 1600;   // 312.5 MHz
  localparam int CASE_LIMIT  = 12000;  // cycles
  localparam int FAIL_CYCLES = 4;      // phase_ok low in a row that drops lock

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_BAND = 3'd2;
  localparam logic [2:0] ADDR_ICP  = 3'd3;

  logic        ref_clk   = 1'b0;
  logic        ring_clk  = 1'b0;
  logic        loop_clk  = 1'b0;
  logic        rst_n     = 1'b0;
  logic        phase_ok  = 1'b1;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr  = 3'd4;
  logic [15:0] reg_wdata = 16'h0000;
  logic        fdiv;

  logic [15:0] reg_rdata;
  logic        en;
  logic [4:0]  band;
  logic [4:0]  icp;
  logic [4:0]  ratio;
  logic        cp_en;
  logic        force_c1;
  logic [1:0]  fsel;
  logic        trim;
  logic        lock;

  int          cycle = 0;
  int          deadline;
  logic        counted = 1'b0;
  real         ring_scale = 1.0;

  diglane_ctrl dut (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .fdiv     (fdiv),
      .phase_ok (phase_ok),
      .reg_write(reg_write),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata),
      .en       (en),
      .band     (band),
      .icp      (icp),
      .ratio    (ratio),
      .cp_en    (cp_en),
      .force_c1 (force_c1),
      .fsel     (fsel),
      .trim     (trim),
      .lock     (lock)
  );

  // CLOCKS
  always #REF_HALF ref_clk = ~ref_clk;
  always @(posedge ref_clk) cycle <= cycle + 1;

  // Ring stand-in: fdiv falls 2% of ref a band code, and trim adds 3.28 MHz a pump code. A ring_scale of 0.6
  // leaves band 0 at 0.79 of the target, so that no band reaches it.
  function automatic real ring_half_ps();
    real frequency;
    frequency = ring_scale * (312.5e6 * (1.315 - 0.02 * band) + (trim ? 3.2806e6 * icp : 0.0));
    return 0.5e12 / frequency;
  endfunction

  initial begin
    #300;
    forever #(ring_half_ps()) ring_clk = ~ring_clk;
  end

  // Closed loop: fdiv follows ref 100 ps late
  always @(ref_clk) loop_clk <= #100 ref_clk;

  assign fdiv = cp_en ? loop_clk : ring_clk;

  // LEVELS
  // One line each time the state or any analog control changes, 1 ps after the rising reference edge
  string last = "";

  always @(posedge ref_clk) begin
    string line;
    #1;
    line = $sformatf("levels state=%s en=%0d band=%0d icp=%0d ratio=%0d cp_en=%0d force=%0d fsel=%0d trim=%0d lock=%0d",
                     dut.state.name(), en, band, icp, ratio, cp_en, force_c1, fsel, trim, lock);
    if (line != last) begin
      $display("%s cycle=%0d", line, cycle);
      last = line;
    end
  end

  // The start of each frequency count, on the same edge as the levels
  always @(posedge ref_clk) begin
    #1;
    if (dut.counting && !counted) $display("count_start state=%s cycle=%0d", dut.state.name(), cycle);
    counted = dut.counting;
  end

  // STEPS OF A CASE
  function automatic bit in_state(string name);
    return dut.state.name() == name;
  endfunction

  // A case starts between a rising edge and the falling edge that asserts its reset
  task automatic begin_case(string name);
    $display("case name=%s cycle=%0d", name, cycle);
    last = "";
    deadline = cycle + CASE_LIMIT;
  endtask

  task automatic end_case(string name);
    repeat (4) @(posedge ref_clk);
    #2;
    $display("case_end name=%s cycle=%0d", name, cycle);
  endtask

  task automatic reset_and_release();
    @(negedge ref_clk) rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #500 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
  endtask

  // Register writes are held over one rising edge, away from it
  task automatic write(logic [2:0] addr, logic [15:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr  = 3'd4;
  endtask

  task automatic wait_state(string name);
    while (!in_state(name) && cycle < deadline) @(posedge ref_clk);
  endtask

  task automatic wait_lock();
    while (!(lock && in_state("STATE_LOCKED")) && cycle < deadline) @(posedge ref_clk);
  endtask

  // CASES
  initial begin
    // Reset to lock
    begin_case("lock");
    reset_and_release();
    wait_lock();
    end_case("lock");

    // phase_ok lost in lock, calibration again and lock
    begin_case("loss");
    reset_and_release();
    wait_lock();
    @(negedge ref_clk) phase_ok = 1'b0;
    repeat (FAIL_CYCLES) @(negedge ref_clk);
    phase_ok = 1'b1;
    wait_state("STATE_FORCE");
    wait_lock();
    end_case("loss");

    // Reset in the band search, then lock
    begin_case("reset");
    reset_and_release();
    wait_state("STATE_SEARCH");
    repeat (100) @(posedge ref_clk);
    reset_and_release();
    wait_lock();
    end_case("reset");

    // No band reaches the target: cal_fail, a restart and cal_fail again
    begin_case("cal_fail");
    ring_scale = 0.6;
    reset_and_release();
    wait_state("STATE_FAIL");
    repeat (20) @(posedge ref_clk);
    write(ADDR_CTRL, 16'h0003);
    wait_state("STATE_FORCE");
    wait_state("STATE_FAIL");
    end_case("cal_fail");
    ring_scale = 1.0;

    // BAND and ICP applied in manual from lock, then calibration again and lock
    begin_case("manual");
    reset_and_release();
    wait_lock();
    write(ADDR_BAND, 16'd9);
    write(ADDR_ICP, 16'd7);
    write(ADDR_CTRL, 16'h0005);
    wait_state("STATE_MANUAL");
    repeat (600) @(posedge ref_clk);
    write(ADDR_CTRL, 16'h0001);
    wait_state("STATE_FORCE");
    wait_lock();
    end_case("manual");

    $display("levels_done cycle=%0d", cycle);
    $finish;
  end

endmodule
