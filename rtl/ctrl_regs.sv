// Register block of the PLL control logic.
module ctrl_regs #(
    parameter int RATIO_MIN   = 8,
    parameter int RATIO_MAX   = 16,
    parameter int RATIO_RESET = 16,
    parameter int BAND_RESET  = 0,
    parameter int ICP_RESET   = 15
) (
    input  logic        clk,
    input  logic        rst_n,

    // REGISTER PORT
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // STATUS FROM THE SEQUENCER
    input  logic        lock,
    input  logic        loss,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [4:0]  band_in_use,
    input  logic [4:0]  icp_in_use,
    input  logic [15:0] kcount,

    // CONTROLS
    output logic        ctrl_en,
    output logic        manual,
    output logic        restart,       // one cycle after a write of CTRL.restart
    output logic        ratio_changed, // one cycle after a legal RATIO write
    output logic [4:0]  ratio,
    output logic [4:0]  band_override,
    output logic [4:0]  icp_override
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_RATIO  = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_ICP    = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;
  localparam logic [2:0] ADDR_KCOUNT = 3'd5;

  logic lol;
  logic err;
  logic ratio_legal;

  assign ratio_legal = reg_wdata >= 16'(RATIO_MIN) && reg_wdata <= 16'(RATIO_MAX);

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_en       <= 1'b1;
      manual        <= 1'b0;
      restart       <= 1'b0;
      ratio_changed <= 1'b0;
      ratio         <= 5'(RATIO_RESET);
      band_override <= 5'(BAND_RESET);
      icp_override  <= 5'(ICP_RESET);
      lol           <= 1'b0;
      err           <= 1'b0;
    end else begin
      restart       <= reg_write && reg_addr == ADDR_CTRL && reg_wdata[1];
      ratio_changed <= reg_write && reg_addr == ADDR_RATIO && ratio_legal;

      if (reg_write) begin
        case (reg_addr)
          ADDR_CTRL: begin
            ctrl_en <= reg_wdata[0];
            manual  <= reg_wdata[2];
          end
          ADDR_RATIO: if (ratio_legal) ratio <= reg_wdata[4:0];
          ADDR_BAND:  band_override <= reg_wdata[4:0];
          ADDR_ICP:   icp_override  <= reg_wdata[4:0];
          default: ;
        endcase
      end

      // Sticky flags: a new event wins over a clear in the same cycle.
      if (loss) lol <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[1]) lol <= 1'b0;

      if (reg_write && reg_addr == ADDR_RATIO && !ratio_legal) err <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[4]) err <= 1'b0;
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {13'd0, manual, restart, ctrl_en};
      ADDR_RATIO:  reg_rdata = {11'd0, ratio};
      ADDR_BAND:   reg_rdata = {11'd0, band_in_use};
      ADDR_ICP:    reg_rdata = {11'd0, icp_in_use};
      ADDR_STATUS: reg_rdata = {4'd0, state, 3'd0, err, cal_fail, cal_done, lol, lock};
      ADDR_KCOUNT: reg_rdata = kcount;
      default:     reg_rdata = 16'd0;
    endcase
  end

endmodule
