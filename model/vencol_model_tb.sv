// vencol model reads

`timescale 1ns / 1ps

module vencol_model_tb;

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

  vencol_seq sequencer (.clk(clk), .rst_n(rst_n), .read(read), .tint(tint), .twake(twake),
                        .pd(pd), .rst(rst), .clamp(clamp), .sel(sel), .chop(chop),
                        .valid(valid), .busy(busy));
  vencol_column column (.pd(pd), .rst(rst), .clamp(clamp), .sel(sel), .chop(chop),
                        .code(code), .dg_pixel(dg_pixel), .dg_blind(dg_blind), .out(out));

  // 10 MHz clock, rising at 350 ns as in the read fixture
  initial begin
    #300;
    forever begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
  end

  // awake time, summed over every read
  real awake_ns = 0.0;
  real woke_at = 0.0;
  always @(pd) begin
    if (pd === 1'b0) woke_at = $realtime;
    else if (pd === 1'b1 && woke_at > 0.0) awake_ns += $realtime - woke_at;
  end

  function automatic int signed_code(input logic [6:0] pins);
    return pins[6] ? -int'(pins[5:0]) : int'(pins[5:0]);
  endfunction

  string path, line;
  real sum;
  int samples;
  int fd, fields, index, count, code_value, wake_value, tint_value;
  real step_pixel, step_blind, period_ns, start_ns, level;

  initial begin
    if (!$value$plusargs("reads=%s", path)) $fatal(1, "tb: give +reads=FILE");
    if (!$value$plusargs("period_ns=%g", period_ns)) period_ns = 0.0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open %s", path);
    #320 rst_n = 1'b1;
    #200;
    index = 0;
    count = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%d %g %g %d %d", code_value, step_pixel, step_blind, wake_value,
                       tint_value);
      if (fields != 5) $fatal(1, "tb: garbled read line '%s'", line);

      // wait for this read's slot in the frame
      if (period_ns > 0.0) begin
        start_ns = 520.0 + index * period_ns;
        if ($realtime < start_ns) #(start_ns - $realtime);
      end
      code = (code_value < 0) ? {1'b1, 6'(-code_value)} : {1'b0, 6'(code_value)};
      dg_pixel = step_pixel;
      dg_blind = step_blind;
      twake = 8'(wake_value);
      tint = 7'(tint_value);

      // request between clock edges, held for one cycle
      @(negedge clk);
      read = 1'b1;
      @(negedge clk);
      read = 1'b0;

      @(posedge valid);
      #300;
      sum = 0.0;
      samples = 0;
      while (valid) begin
        sum += out;
        samples += 1;
        #0.5;
      end
      if (samples == 0) $fatal(1, "tb: read %0d has an empty valid window", index);
      level = sum / samples;
      $display("read: index %0d code %0d dg %.17g dgb %.17g twake %0d tint %0d out %.12g",
               index, signed_code(code), dg_pixel, dg_blind, twake, tint, level);
      @(negedge busy);
      #1000;
      index += 1;
    end
    $display("model: reads %0d awake_ns %.6g end_ns %.6g", index, awake_ns, $realtime);
    $finish;
  end

endmodule
