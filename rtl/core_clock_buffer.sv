// Buffer that carries the core clock out of its divider flop.
module core_clock_buffer (
  input  logic clock_in,
  output logic clock_out
);

  assign clock_out = clock_in;

endmodule
