// Deserialiser from 8-bit samples at 2 GHz to 32-bit words at 500 MHz.
module deser (
  input  logic        clk2g,
  input  logic        clk_core,
  input  logic        rst_n,
  input  logic [7:0]  data_in,
  input  logic [7:0]  edge_in,
  input  logic [7:0]  err_in,
  output logic [31:0] data_word,
  output logic [31:0] edge_word,
  output logic [31:0] err_word
);

  logic [31:0] data_shift;
  logic [31:0] edge_shift;
  logic [31:0] err_shift;

  // 2 GHZ SHIFT REGISTERS
  // Newest byte enters at the top, so after four edges bit 0 is the earliest sample.
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      data_shift <= '0;
      edge_shift <= '0;
      err_shift  <= '0;
    end else begin
      data_shift <= {data_in, data_shift[31:8]};
      edge_shift <= {edge_in, edge_shift[31:8]};
      err_shift  <= {err_in,  err_shift[31:8]};
    end
  end

  // 500 MHZ CAPTURE
  // The capture edge coincides with a 2 GHz edge and takes the shift registers as they were
  // just before it, so the path from the last shift has one full 2 GHz period.
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      data_word <= '0;
      edge_word <= '0;
      err_word  <= '0;
    end else begin
      data_word <= data_shift;
      edge_word <= edge_shift;
      err_word  <= err_shift;
    end
  end

endmodule
