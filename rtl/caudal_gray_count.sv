// =============================================================================
// caudal_gray_count.sv   Edge counter carried into the REF domain
// =============================================================================

module caudal_gray_count #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary, binary_next, gray;
  logic [WIDTH-1:0] meta, stable;

  // source domain
  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // Sampled on the falling REF edge, so that FB edges aligned with rising REF
  // edges in lock sit half a period away from the sampling point.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
    end else begin
      meta   <= gray;
      stable <= meta;
    end

  // gray to binary
  always_comb
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(stable >> i);

endmodule
