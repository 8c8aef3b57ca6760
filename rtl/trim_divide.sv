// Restoring divider for the trim code, one quotient bit a cycle.
module trim_divide #(
    parameter int WIDTH = 18
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic             done,      // quotient valid, one cycle
    output logic [WIDTH-1:0] quotient
);

  localparam int STEP_WIDTH = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]      remainder;
  logic [STEP_WIDTH-1:0] steps_left;
  logic [WIDTH:0]        shifted;
  logic                  fits;

  assign shifted = {remainder, quotient[WIDTH-1]};
  assign fits    = shifted >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder  <= '0;
      quotient   <= '0;
      steps_left <= '0;
      done       <= 1'b0;
    end else if (start) begin
      remainder  <= '0;
      quotient   <= dividend;
      steps_left <= STEP_WIDTH'(WIDTH);
      done       <= 1'b0;
    end else if (steps_left != '0) begin
      remainder  <= fits ? WIDTH'(shifted - {1'b0, divisor}) : WIDTH'(shifted);
      quotient   <= {quotient[WIDTH-2:0], fits};
      steps_left <= steps_left - STEP_WIDTH'(1);
      done       <= steps_left == STEP_WIDTH'(1);
    end else begin
      done <= 1'b0;
    end
  end

endmodule
