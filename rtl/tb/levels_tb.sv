// Analog control levels of each sequencer state, from reset to lock, printed for the analog benches.
`timescale 1ps / 1fs
module levels_tb;

  localparam int REF_HALF = 1600;  // 312.5 MHz
  localparam int LIMIT    = 8000;  // cycles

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
  logic        counted = 1'b0;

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

  // Ring stand-in: fdiv falls 2% of ref a band code, and trim adds 3.28 MHz a pump code
  function automatic real ring_half_ps();
    real frequency;
    frequency = 312.5e6 * (1.315 - 0.02 * band) + (trim ? 3.2806e6 * icp : 0.0);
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

  initial begin
    repeat (4) @(posedge ref_clk);
    #500 rst_n = 1'b1;
    while (!lock && cycle < LIMIT) @(posedge ref_clk);
    repeat (4) @(posedge ref_clk);
    #2;
    $display("levels_done cycle=%0d lock=%0d", cycle, lock);
    $finish;
  end

endmodule
