// Testbench top of the control logic, with the divider's edges placed as the analog side plans them.
module logic_top;

  // PORTS OF THE CONTROL LOGIC
  logic        ref_clock = 1'b0;
  logic        rst_n     = 1'b1;      // pulled low by each case, so that every asynchronous reset sees an edge
  logic        fdiv      = 1'b0;
  logic        phase_ok  = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  wire  [15:0] reg_rdata;
  wire         en, cp_en, force_high, trim, lock;
  wire  [4:0]  band, icp, ratio;
  wire  [1:0]  fsel;

  // One read of every analog control a cycle, in place of nine
  wire  [21:0] controls = {lock, trim, force_high, cp_en, en, fsel, ratio, icp, band};

  // Divider edges of the coming cycle: {toggle, count, high time, eight rise times}, in ps from the write
  logic [127:0] plan = '0;

  // REFERENCE, 312.5 MHz
  always #1600 ref_clock = ~ref_clock;

  // DIVIDER
  always @(plan) begin
    for (int i = 0; i < plan[119:116]; i++) begin
      fdiv <= #(plan[i*13 +: 13]) 1'b1;
      fdiv <= #(plan[i*13 +: 13] + plan[115:104]) 1'b0;
    end
  end

  diglane_ctrl dut (
      .ref_clk     (ref_clock),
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
      .force_c1   (force_high),
      .fsel      (fsel),
      .trim      (trim),
      .lock      (lock)
  );

endmodule
