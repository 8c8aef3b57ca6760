// Smoke test of the sequencer against a ring stand-in, from reset to lock and through its special cases.
`timescale 1ps / 1fs
module smoke_tb;

  localparam int REF_HALF = 1600;  // 312.5 MHz

  // Expected from the stand-in below
  localparam int BAND_KEPT  = 16;  // band 16 counts about 254.7, band 15 about 259.8
  localparam int ICP_KEPT   = 11;  // 464.5 / 43
  localparam int KCOUNT_LOW = 42;
  localparam int KCOUNT_HIGH = 44;

  logic        ref_clk   = 1'b0;
  logic        ring_clk  = 1'b0;
  logic        loop_clk  = 1'b0;
  logic        rst_n     = 1'b0;
  logic        phase_ok  = 1'b1;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr  = 3'd4;
  logic [15:0] reg_wdata = 16'h0000;
  logic        ring_slow = 1'b0;  // no band reaches the target
  logic        ring_fast = 1'b0;  // every band above the target, fdiv near 1.3 GHz
  logic        loop_gate = 1'b1;  // low drops closed-loop fdiv edges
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

  int          errors = 0;
  int          cycle  = 0;

  diglane_ctrl dut (
      .ref_clk     (ref_clk),
      .rst_n     (rst_n),
      .fdiv      (fdiv),
      .phase_ok  (phase_ok),
      .reg_write (reg_write),
      .reg_addr  (reg_addr),
      .reg_wdata (reg_wdata),
      .reg_rdata (reg_rdata),
      .en        (en),
      .band      (band),
      .icp       (icp),
      .ratio     (ratio),
      .cp_en     (cp_en),
      .force_c1   (force_c1),
      .fsel      (fsel),
      .trim      (trim),
      .lock      (lock)
  );

  // CLOCKS
  always #REF_HALF ref_clk = ~ref_clk;
  always @(posedge ref_clk) cycle <= cycle + 1;

  // Open loop, fdiv falls 2% of ref a band code, and trim adds 3.28 MHz a pump code.
  function automatic real ring_half_ps();
    real frequency;
    frequency = 312.5e6 * (1.315 - 0.02 * band) + (trim ? 3.2806e6 * icp : 0.0);
    if (ring_slow) frequency = frequency * 0.5;
    if (ring_fast) frequency = frequency * 4.2;
    return 0.5e12 / frequency;
  endfunction

  initial begin
    #300;
    forever #(ring_half_ps()) ring_clk = ~ring_clk;
  end

  // Closed loop, fdiv follows ref 100 ps late.
  always @(ref_clk) loop_clk <= #100 ref_clk;

  assign fdiv = cp_en ? loop_clk && loop_gate : ring_clk;

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr  = 3'd4;
  endtask

  task automatic wait_state(input int code, input int limit, output int waited);
    waited = 0;
    while (dut.state != 4'(code) && waited < limit) begin
      @(posedge ref_clk);
      #1 waited++;
    end
    #1;
  endtask

  // Gate changes 800 ps after the falling ref edge, while the delayed copy is low
  task automatic drop_fdiv_edges(input int edges);
    @(negedge ref_clk);
    #800 loop_gate = 1'b0;
    repeat (edges) @(posedge ref_clk);
    @(negedge ref_clk);
    #800 loop_gate = 1'b1;
  endtask

  // STATE WALK
  int entered[11];
  int visits = 0;
  logic [3:0] last_state = 4'd0;

  always @(posedge ref_clk) begin
    #1;
    if (dut.state != last_state) begin
      if (dut.state <= 4'd10) entered[dut.state] = cycle;
      $display("cycle %0d: state %0d -> %0d", cycle, last_state, dut.state);
      last_state = dut.state;
      visits++;
    end
    if (dut.state != 4'd10 && lock != (dut.state == 4'd8)) check(1'b0, "lock and state 8 disagree");
  end

  initial begin
    int waited;
    logic [15:0] value;

    repeat (4) @(posedge ref_clk);
    #500 rst_n = 1'b1;

    // FROM RESET TO LOCK
    wait_state(7, 6000, waited);
    check(dut.state == 4'd7, "calibration did not close the loop");
    check(band == 5'(BAND_KEPT), $sformatf("band %0d, expected %0d", band, BAND_KEPT));
    check(icp == 5'(ICP_KEPT), $sformatf("icp %0d, expected %0d", icp, ICP_KEPT));
    read_register(3'd5, value);
    check(value >= 16'(KCOUNT_LOW) && value <= 16'(KCOUNT_HIGH), $sformatf("KCOUNT %0d", value));
    read_register(3'd4, value);
    check(value[2] && !value[3], "cal_done not set");
    check(cp_en && !force_c1 && !trim, "loop not closed");

    check(entered[2] - entered[1] == 64, $sformatf("force %0d cycles", entered[2] - entered[1]));
    check(entered[3] - entered[2] == 5 * 272, $sformatf("search %0d cycles", entered[3] - entered[2]));
    check(entered[4] - entered[3] == 273, $sformatf("neighbour %0d cycles", entered[4] - entered[3]));
    check(entered[5] - entered[4] == 1040, $sformatf("trim low %0d cycles", entered[5] - entered[4]));
    $display("trim high %0d cycles", entered[6] - entered[5]);

    wait_state(8, 600, waited);
    check(lock && dut.state == 4'd8, "no lock within 600 cycles of close");
    $display("lock %0d cycles after close", entered[8] - entered[6]);

    // SHORT PHASE_OK GLITCH
    repeat (20) @(posedge ref_clk);
    @(negedge ref_clk) phase_ok = 1'b0;
    repeat (3) @(negedge ref_clk);
    phase_ok = 1'b1;
    repeat (10) @(posedge ref_clk);
    check(lock && dut.state == 4'd8, "lock lost on three cycles without phase_ok");

    // REFUSED RATIO WRITE
    write_register(3'd1, 16'd20);
    read_register(3'd4, value);
    check(value[4] && ratio == 5'd16 && dut.state == 4'd8, "RATIO 20 was not refused");
    write_register(3'd4, 16'h0010);
    read_register(3'd4, value);
    check(!value[4], "err not cleared");

    // LOSS OF LOCK
    @(negedge ref_clk) phase_ok = 1'b0;
    repeat (4) @(negedge ref_clk);
    phase_ok = 1'b1;
    #1;
    read_register(3'd4, value);
    check(!lock && value[1] && dut.state == 4'd1, "four cycles without phase_ok kept lock");

    // CALIBRATION THAT FAILS
    ring_slow = 1'b1;
    wait_state(9, 6000, waited);
    check(dut.state == 4'd9 && !force_c1 && !cp_en && !lock && en, "no band reaches the target, yet no cal_fail");
    read_register(3'd4, value);
    check(value[3] && !value[2], "STATUS.cal_fail not set");

    // Fast ring: the search keeps every bit, band 31 is counted only once, and its count is far off
    ring_slow = 1'b0;
    ring_fast = 1'b1;
    write_register(3'd0, 16'b011);
    repeat (2) @(posedge ref_clk);
    #1;
    check(dut.state == 4'd1, "CTRL.restart did not leave cal_fail");
    wait_state(9, 6000, waited);
    check(dut.state == 4'd9 && band == 5'd31, "a ring above the target in every band did not fail at band 31");
    check(dut.base_count >= 16'd746 && dut.base_count <= 16'd748, $sformatf("band 31 counted %0d, not 747", dut.base_count));

    // A legal RATIO write restarts calibration
    ring_fast = 1'b0;
    write_register(3'd1, 16'd12);
    repeat (3) @(posedge ref_clk);
    check(ratio == 5'd12 && dut.state == 4'd1, "RATIO 12 did not restart calibration");

    // MANUAL
    write_register(3'd2, 16'd5);
    write_register(3'd3, 16'd7);
    write_register(3'd0, 16'b101);
    repeat (2) @(posedge ref_clk);
    #1;
    check(dut.state == 4'd10 && band == 5'd5 && icp == 5'd7 && cp_en && !force_c1, "manual codes not applied");
    repeat (520) @(posedge ref_clk);
    #1;
    check(dut.state == 4'd10 && lock, "no lock in manual");
    // Slips in manual: lock falls and lol is set, with no restart
    write_register(3'd4, 16'h0002);
    drop_fdiv_edges(1);
    repeat (100) @(posedge ref_clk);
    check(lock, "lock lost on one slipped fdiv edge");
    drop_fdiv_edges(1);
    repeat (4) @(posedge ref_clk);
    read_register(3'd4, value);
    check(!lock && value[1] && dut.state == 4'd10, "two slipped fdiv edges kept lock");

    write_register(3'd0, 16'b001);
    repeat (2) @(posedge ref_clk);
    #1;
    check(dut.state == 4'd1 && !lock && !cp_en, "leaving manual did not restart calibration");

    if (errors == 0) $display("smoke_passed states=%0d cycles=%0d", visits, cycle);
    else $fatal(1, "smoke_failed errors=%0d", errors);
    $finish;
  end

endmodule
