// Alexander bang-bang phase detector with one majority vote per word.
module bbpd
  import gopar_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic        vote_up,    // clock early, move later
  output logic        vote_down,  // clock late, move earlier
  output logic [5:0]  transitions
);

  logic        data_last;
  logic        edge_last;
  logic [32:0] bits;
  logic [31:0] edges;
  logic [31:0] early;
  logic [31:0] late;
  logic [5:0]  early_count;
  logic [5:0]  late_count;

  // CARRY FROM LAST WORD
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_last <= 1'b0;
      edge_last <= 1'b0;
    end else begin
      data_last <= data_word[31];
      edge_last <= edge_word[31];
    end
  end

  // EARLY AND LATE PER TRANSITION
  // Edge i of this word lies between bits i and i+1, so bits and edges are shifted by one
  // to put the crossing from the last word first.
  assign bits  = {data_word, data_last};
  assign edges = {edge_word[30:0], edge_last};

  always_comb begin
    for (int i = 0; i < 32; i++) begin
      early[i] = (bits[i] ^ bits[i+1]) & ~(edges[i] ^ bits[i]);
      late[i]  = (bits[i] ^ bits[i+1]) &  (edges[i] ^ bits[i]);
    end
  end

  assign early_count = popcount(early);
  assign late_count  = popcount(late);

  // MAJORITY VOTE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vote_up     <= 1'b0;
      vote_down   <= 1'b0;
      transitions <= '0;
    end else begin
      vote_up     <= early_count > late_count;
      vote_down   <= late_count > early_count;
      transitions <= early_count + late_count;
    end
  end

endmodule
