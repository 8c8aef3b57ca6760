// Free-running count of fdiv edges, held in Gray code for the crossing to ref.
module fdiv_counter #(
    parameter int WIDTH = 16
) (
    input  logic             fdiv,
    input  logic             rst_n,  // released on fdiv
    output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + WIDTH'(1);

  // The Gray value must come straight from a flop, so that the synchroniser never samples a decode glitch.
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
