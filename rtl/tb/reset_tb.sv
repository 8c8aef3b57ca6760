// Reset test: every output bit of diglane_ctrl sampled at fixed cycles after reset release.
`timescale 1ps / 1ps
module reset_tb;

  localparam int REF_HALF  = 1600;  // 312.5 MHz
  localparam int FDIV_HALF = 1530;  // near ref, with a drifting phase
  localparam int SAMPLES   = 12;

  int          sample_cycles[SAMPLES];
  logic        ref_clk   = 1'b0;
  logic        fdiv      = 1'b0;
  logic        rst_n     = 1'b0;
  logic        phase_ok  = 1'b1;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr  = 3'd4;
  logic [15:0] reg_wdata = 16'h0000;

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

  always #REF_HALF ref_clk = ~ref_clk;

  initial begin
    #700;
    forever #FDIV_HALF fdiv = ~fdiv;
  end

  initial begin
    int sample;
    sample = 0;
    sample_cycles = '{1, 2, 3, 5, 10, 50, 100, 250, 260, 330, 400, 600};

    // Reset held over several edges of both clocks
    repeat (8) @(posedge ref_clk);
    #900 rst_n = 1'b1;

    for (int cycle = 1; cycle <= sample_cycles[SAMPLES-1]; cycle++) begin
      @(posedge ref_clk);
      if (cycle == sample_cycles[sample]) begin
        @(negedge ref_clk);
        $display("sample cycle=%0d en=%b band=%b icp=%b ratio=%b cp_en=%b force=%b fsel=%b trim=%b lock=%b reg_rdata=%b",
                 cycle, en, band, icp, ratio, cp_en, force_c1, fsel, trim, lock, reg_rdata);
        sample++;
      end
    end

    $display("reset_test_done samples=%0d", sample);
    $finish;
  end

endmodule
