// Two-flop synchroniser of the fdiv Gray count into the ref domain, decoded to binary.
module gray_sync #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray_async,
    output logic [WIDTH-1:0] count
);

  // The bits of gray_async must reach the first stage with less skew than one fdiv period (a max-delay
  // exception on this crossing), otherwise two bits can change inside one sample and the count jumps.
  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] gray;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      gray <= '0;
    end else begin
      meta <= gray_async;
      gray <= meta;
    end
  end

  // GRAY TO BINARY
  always_comb begin
    for (int position = 0; position < WIDTH; position++) begin
      count[position] = ^(gray >> position);
    end
  end

endmodule
