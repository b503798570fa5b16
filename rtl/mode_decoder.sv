module mode_decoder (
  input  logic mode1,
  input  logic mode0,
  output logic disable_request,
  output logic test_n
);

  assign disable_request = mode1 & ~mode0;
  assign test_n = mode1 | ~mode0;

endmodule
