`timescale 1ns / 1ps

module logic_reset_tb;

  logic drive1, drive0;
  wire mode1 = drive1;
  wire mode0 = drive0;
  wire disable_request, test_n;
  int unknown_outputs = 0;

  mode_decoder dut (.mode1, .mode0, .disable_request, .test_n);

  // pins unknown, undriven, and one of each
  localparam logic [7:0] Starts = {2'bxx, 2'bzz, 2'bxz, 2'bzx};

  initial begin
    for (int start = 0; start < 8; start += 2)
      for (int code = 0; code < 4; code++) begin
        {drive1, drive0} = Starts[start+:2];
        #10;
        {drive1, drive0} = code[1:0];
        #10;
        if ($isunknown(disable_request)) begin
          unknown_outputs++;
          $display("unknown disable_request after %b to %02b", Starts[start+:2], code[1:0]);
        end
        if ($isunknown(test_n)) begin
          unknown_outputs++;
          $display("unknown test_n after %b to %02b", Starts[start+:2], code[1:0]);
        end
      end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
