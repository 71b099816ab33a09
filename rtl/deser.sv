// Deserialiser from 8-bit samples at 2 GHz to 32-bit words held for four 2 GHz cycles.
module deser (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic        load,       // one cycle in four, two cycles after the core clock rises
  input  logic [7:0]  data_in,
  input  logic [7:0]  edge_in,
  input  logic [7:0]  err_in,
  output logic [31:0] data_word,
  output logic [31:0] edge_word,
  output logic [31:0] err_word
);

  logic [23:0] data_shift;
  logic [23:0] edge_shift;
  logic [23:0] err_shift;

  // SHIFT REGISTERS
  // Newest byte enters at the top, so bit 0 of a word is the earliest sample. The shift
  // registers and the edge and error words have no reset, because every bit is written
  // before the core rank takes a word that its logic reads out of reset.
  always_ff @(posedge clk2g) begin
    data_shift <= {data_in, data_shift[23:8]};
    edge_shift <= {edge_in, edge_shift[23:8]};
    err_shift  <= {err_in,  err_shift[23:8]};
  end

  // WORD REGISTERS
  // The words load on a 2 GHz edge half a core period away from the core clock's rising
  // edge, so the core logic never samples a word in the cycle that changes it. The data word
  // keeps its reset, since it drives data_word straight.
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n)    data_word <= '0;
    else if (load) data_word <= {data_in, data_shift};
  end

  always_ff @(posedge clk2g) begin
    if (load) begin
      edge_word <= {edge_in, edge_shift};
      err_word  <= {err_in,  err_shift};
    end
  end

endmodule
