// APB driver tasks

task automatic apb_write(input logic [7:0] address, input logic [15:0] data);
  @(posedge clk);
  psel    <= 1'b1;
  penable <= 1'b0;
  pwrite  <= 1'b1;
  paddr   <= address;
  pwdata  <= data;
  @(posedge clk);
  penable <= 1'b1;
  @(posedge clk);
  psel    <= 1'b0;
  penable <= 1'b0;
  pwrite  <= 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [15:0] data);
  @(posedge clk);
  psel    <= 1'b1;
  penable <= 1'b0;
  pwrite  <= 1'b0;
  paddr   <= address;
  @(posedge clk);
  penable <= 1'b1;
  @(posedge clk);
  data     = prdata;
  psel    <= 1'b0;
  penable <= 1'b0;
endtask
