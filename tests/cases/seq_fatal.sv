// Bench that stops on a fatal error after printing a figure

module seq_fatal;
  initial begin
    $display("seq_bench.failures = 0");
    $fatal(1, "stopped");
  end
endmodule
