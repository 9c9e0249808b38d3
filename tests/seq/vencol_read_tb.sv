// One read of the column model through the sequencer

`timescale 1ns / 1ps

module vencol_read_tb;

  localparam time Period = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic read = 1'b0;
  logic [6:0] tint = 7'd40;
  logic [7:0] twake = 8'd20;
  logic pd, rst, clamp, sel, chop, valid, busy;

  logic [6:0] code = 7'd0;
  real dg_pixel = 0.0;
  real dg_blind = 0.0;
  real out;

  vencol_seq sequencer (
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

  vencol_column column (
      .pd,
      .rst,
      .clamp,
      .sel,
      .chop,
      .code,
      .dg_pixel,
      .dg_blind,
      .out
  );

  always #(Period / 2) clk = ~clk;

  // out in the valid windows, sampled mid-cycle
  int valid_windows = 0;
  int valid_cycles = 0;
  int busy_cycles = 0;
  real out_first, out_low, out_high, out_middle;

  always @(posedge valid) valid_windows++;

  always @(posedge clk) begin
    #50;
    if (busy) busy_cycles++;
    if (valid) begin
      if (valid_cycles == 0) begin
        out_low = out;
        out_high = out;
      end
      if (out < out_low) out_low = out;
      if (out > out_high) out_high = out;
      if (valid_cycles == 2) out_middle = out;
      valid_cycles++;
    end
  end

  task automatic next_cycle();
    @(posedge clk);
    #60;
  endtask

  initial begin
    int tint_cycles, wake_cycles, code_value, second_request;
    real value;

    // read the request from plusargs
    tint_cycles = 40;
    wake_cycles = 20;
    code_value = 0;
    second_request = 0;
    if ($value$plusargs("tint=%d", tint_cycles)) tint = 7'(tint_cycles);
    if ($value$plusargs("twake=%d", wake_cycles)) twake = 8'(wake_cycles);
    if ($value$plusargs("code=%d", code_value))
      code = {code_value < 0 ? 1'b1 : 1'b0, 6'(code_value < 0 ? -code_value : code_value)};
    if ($value$plusargs("dg_pixel=%f", value)) dg_pixel = value;
    if ($value$plusargs("dg_blind=%f", value)) dg_blind = value;
    void'($value$plusargs("second_request=%d", second_request));
    $display("read: tint %0d twake %0d code %b dg_pixel %g dg_blind %g second request %0d",
             tint, twake, code, dg_pixel, dg_blind, second_request);

    // release reset, then request the read
    repeat (3) next_cycle();
    rst_n = 1'b1;
    repeat (4) next_cycle();
    read = 1'b1;
    next_cycle();
    read = 1'b0;

    // a second request at clock edge n after the first
    if (second_request > 0) begin
      repeat (second_request - 1) next_cycle();
      read = 1'b1;
      next_cycle();
      read = 1'b0;
    end

    // run past the end of a read that the second request could have started
    repeat (300 + 2 * (tint_cycles + wake_cycles)) next_cycle();

    if (valid_windows == 0) $display("read: no valid window");
    else begin
      $display("out_v = %.9e", out_middle);
      $display("out_spread_v = %.9e", out_high - out_low);
    end
    $display("valid_windows = %0d", valid_windows);
    $display("busy_cycles = %0d", busy_cycles);
    $finish;
  end

endmodule
