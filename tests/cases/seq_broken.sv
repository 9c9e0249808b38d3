// Bench that does not compile

module seq_broken;
  initial begin
    $display("seq_bench.failures = 0")
  end
endmodule
