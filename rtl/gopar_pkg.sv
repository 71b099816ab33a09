// Functions shared by the lane logic.
package gopar_pkg;

  function automatic logic [5:0] popcount(input logic [31:0] vector);
    logic [5:0] sum;
    sum = '0;
    for (int i = 0; i < 32; i++) sum = sum + {5'd0, vector[i]};
    return sum;
  endfunction

endpackage
