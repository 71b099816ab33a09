// Functions shared by the lane logic.
package gopar_pkg;

  // Sums the bits as a tree of adders, five levels deep, so that no count is a chain of 32.
  function automatic logic [5:0] popcount(input logic [31:0] vector);
    logic [31:0] pairs;    // 16 sums of 2 bits
    logic [23:0] quads;    // 8 sums of 3 bits
    logic [15:0] octets;   // 4 sums of 4 bits
    logic [9:0]  halves;   // 2 sums of 5 bits
    for (int i = 0; i < 16; i++)
      pairs[2*i +: 2] = {1'b0, vector[2*i]} + {1'b0, vector[2*i+1]};
    for (int i = 0; i < 8; i++)
      quads[3*i +: 3] = {1'b0, pairs[4*i +: 2]} + {1'b0, pairs[4*i+2 +: 2]};
    for (int i = 0; i < 4; i++)
      octets[4*i +: 4] = {1'b0, quads[6*i +: 3]} + {1'b0, quads[6*i+3 +: 3]};
    for (int i = 0; i < 2; i++)
      halves[5*i +: 5] = {1'b0, octets[8*i +: 4]} + {1'b0, octets[8*i+4 +: 4]};
    return {1'b0, halves[4:0]} + {1'b0, halves[9:5]};
  endfunction

endpackage
