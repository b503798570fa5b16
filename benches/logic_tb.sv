`timescale 1ns / 1ps

module logic_tb;

  logic mode1, mode0;
  wire disable_request, test_n;
  int checks = 0;
  int failures = 0;

  mode_decoder dut (.mode1, .mode0, .disable_request, .test_n);

  // expected outputs, one row per code of the mode table
  function automatic logic [1:0] expected(input logic [1:0] code);
    case (code)
      2'b00: return 2'b01;   // normal
      2'b01: return 2'b00;   // VBE test
      2'b10: return 2'b11;   // IDDQ
      2'b11: return 2'b01;   // normal
      default: return 2'bxx;
    endcase
  endfunction

  task automatic check(input string step);
    logic [1:0] want;
    want = expected({mode1, mode0});
    checks++;
    if ({disable_request, test_n} !== want) begin
      failures++;
      $display("fail: %s: pins %b%b, disable_request %b test_n %b, expected %b %b", step, mode1, mode0,
               disable_request, test_n, want[1], want[0]);
    end
  endtask

  task automatic apply(input logic [1:0] code);
    {mode1, mode0} = code;
    #20;
  endtask

  // skew between the two pins of one change
  localparam realtime Skew = 5ns;

  initial begin
    string step;

    for (int code = 0; code < 4; code++) begin
      apply(code);
      check("held");
    end

    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (from != to)
          for (int order = 0; order < 2; order++) begin
            step = $sformatf("%02b to %02b, %s first", from[1:0], to[1:0], order ? "mode0" : "mode1");
            apply(from);
            check({step, ", before"});
            if (order == 0) mode1 = to[1];
            else mode0 = to[0];
            #Skew;
            check({step, ", between"});
            if (order == 0) mode0 = to[0];
            else mode1 = to[1];
            #Skew;
            check({step, ", after"});
          end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
