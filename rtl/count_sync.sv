// Edge counter and clock crossing
`timescale 1ps/1ps

module count_sync #(
  parameter int WIDTH = 12
) (
  input  logic             clk_cnt,
  input  logic             cnt_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] total,
  output logic [7:0]       per_cycle
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] total_next;

  // Count in the clk_cnt domain
  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk_cnt or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // Bring the gray count over
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // Convert back to binary
  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign total_next[i] = ^(gray_sync >> i);
  end

  // Take the difference over one reference cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      total     <= '0;
      per_cycle <= '0;
    end else begin
      total     <= total_next;
      per_cycle <= 8'(total_next - total);
    end

endmodule
