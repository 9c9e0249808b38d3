// Sequencer reset test

`timescale 1ns / 1ps

module vencol_seq_reset_tb;

  localparam time Period = 100;

  logic clk;
  logic rst_n;
  logic read;
  logic [6:0] tint;
  logic [7:0] twake;
  logic pd, rst, clamp, sel, chop, valid, busy;

  vencol_seq dut (
      .clk,
      .rst_n,
      .read,
      .tint,
      .twake,
      .pd,
      .rst,
      .clamp,
      .sel,
      .chop,
      .valid,
      .busy
  );

  // outputs found unknown, each counted once
  logic [6:0] unknown = 7'b0;
  logic checking = 1'b0;

  task automatic check(input string when);
    logic [6:0] outputs;
    string names[7];
    names = '{"pd", "rst", "clamp", "sel", "chop", "valid", "busy"};
    outputs = {pd, rst, clamp, sel, chop, valid, busy};
    for (int b = 0; b < 7; b++) begin
      if (outputs[6-b] !== 1'b0 && outputs[6-b] !== 1'b1 && unknown[6-b] === 1'b0) begin
        unknown[6-b] = 1'b1;
        $display("FAIL at %0t: %s is %b %s", $time, names[b], outputs[6-b], when);
      end
    end
  endtask

  // state registers found unknown, each counted once
  // An unknown phase reaches no output, because the next-phase case sends it
  // to sleep, so the registers behind the outputs are checked on their own.
  logic [3:0] unknown_state = 4'b0;

  task automatic check_state(input string when);
    logic [3:0] found;
    string names[4];
    names = '{"phase", "count", "tint_held", "reset_sync"};
    found = {$isunknown(dut.phase), $isunknown(dut.count), $isunknown(dut.tint_held),
             $isunknown(dut.reset_sync)};
    for (int b = 0; b < 4; b++) begin
      if (found[3-b] && !unknown_state[3-b]) begin
        unknown_state[3-b] = 1'b1;
        $display("FAIL at %0t: state %s is unknown %s", $time, names[b], when);
      end
    end
  endtask

  // check every output change once reset has been asserted
  always @(pd or rst or clamp or sel or chop or valid or busy)
    if (checking) begin
      #0;
      check("on a change");
    end

  // move stimulus between clock edges
  task automatic next_cycle();
    @(posedge clk);
    #60;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // assert reset with the clock and every input unknown
    $display("seq_bench: reset with unknown inputs");
    #10;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check("1 ns after rst_n fell, clock unknown");
    check_state("1 ns after rst_n fell, clock unknown");

    // run the clock with the inputs still unknown
    #9;
    clk = 1'b0;
    fork
      forever #(Period / 2) clk = ~clk;
    join_none
    repeat (5) begin
      next_cycle();
      check("in reset, inputs unknown");
      check_state("in reset, inputs unknown");
    end

    // define the inputs, then release between edges
    $display("seq_bench: release with defined inputs");
    read = 1'b0;
    tint = 7'd8;
    twake = 8'd5;
    next_cycle();
    rst_n = 1'b1;
    repeat (4) begin
      next_cycle();
      check("after release");
      check_state("after release");
    end

    // one read, a dark read, then sleep
    $display("seq_bench: reads after release");
    read = 1'b1;
    next_cycle();
    read = 1'b0;
    repeat (34) begin
      next_cycle();
      check("in a read");
      check_state("in a read");
    end
    tint = 7'd0;
    read = 1'b1;
    next_cycle();
    read = 1'b0;
    repeat (26) begin
      next_cycle();
      check("in a dark read");
      check_state("in a dark read");
    end

    $display("seq_bench.unknown_outputs = %0d", $countones(unknown));
    $display("seq_bench.unknown_states = %0d", $countones(unknown_state));
    $finish;
  end

  // stop a test that hangs
  initial begin
    #1_000_000;
    $fatal(1, "seq_bench: reset test has no end after 1 ms");
  end

endmodule
