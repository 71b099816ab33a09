// Kit buffer that carries the core clock, so its generated clock sits on a cell pin.
module core_clock_buffer (
  input  clock_in,
  output clock_out
);

  BUFx4_ASAP7_75t_R buffer (.A(clock_in), .Y(clock_out));

endmodule
