// Sequencer bench with the column model

`timescale 1ns / 1ps

module vencol_seq_tb;

  localparam time Period = 100;
  localparam int Rows = 8;

  // transfer a cycle of integration, 100 ns Cc / ((Cc + Ch + Cp) Cint), and pixel current
  localparam real TransferPerCycle = 100e-9 * 1e-12 / (1.33e-12 * 2e-12);
  localparam real PixelCurrent = 0.3 / 20e3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic read = 1'b0;
  logic [6:0] tint = 7'd40;
  logic [7:0] twake = 8'd20;
  logic pd, rst, clamp, sel, chop, valid, busy;

  logic [6:0] code = 7'd0;
  real dg_pixel = 0.0;
  real dg_blind = 0.0;
  real out = 0.0;
  int row = -1;

  int failures = 0;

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

  // One column model a row, so every model read starts from a pixel at
  // substrate temperature. Rows not read are held in sleep.
  for (genvar r = 0; r < Rows; r++) begin : pixel_row
    wire selected = (row == r);
    real row_out;

    vencol_column column (
        .pd(pd | !selected),
        .rst(rst | !selected),
        .clamp(clamp & selected),
        .sel(sel & selected),
        .chop(chop & selected),
        .code,
        .dg_pixel,
        .dg_blind,
        .out(row_out)
    );

    always @(row_out or selected) if (selected) out = row_out;
  end

  always #(Period / 2) clk = ~clk;

  // report one failure
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // reference timeline from the phase table
  logic ref_active = 1'b0;
  int ref_cycle = 0;
  int ref_wake = 0;
  int ref_tint = 0;
  int reads_started = 0;
  realtime request_edge = -1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_active = 1'b0;
    end else if (ref_active) begin
      ref_cycle++;
      if (ref_cycle == ref_wake + ref_tint + 17) ref_active = 1'b0;
    end else if (read) begin
      ref_active = 1'b1;
      ref_cycle = 0;
      ref_wake = (twake < 5) ? 5 : twake;
      ref_tint = tint;
      reads_started++;
      request_edge = $realtime;
    end
  end

  // expected {pd, rst, clamp, sel, chop, valid, busy}
  function automatic logic [6:0] expected_outputs(input logic active, input int n, input int w,
                                                  input int t);
    int back;
    if (!active) return 7'b1100000;
    if (n < w) return {3'b011, (n >= w - 5) ? 1'b1 : 1'b0, 3'b001};
    if (n < w + t) begin
      back = (t - 1 - (n - w)) % 4;
      return {4'b0011, (back == 1 || back == 2) ? 1'b1 : 1'b0, 2'b01};
    end
    if (n == w + t) return {1'b0, (t == 0) ? 1'b1 : 1'b0, 5'b01001};
    if (n < w + t + 11) return 7'b0101001;
    if (n < w + t + 16) return 7'b0101011;
    return 7'b0101001;
  endfunction

  function automatic string differences(input logic [6:0] got, input logic [6:0] want);
    string names[7];
    string text;
    names = '{"pd", "rst", "clamp", "sel", "chop", "valid", "busy"};
    text = "";
    for (int b = 0; b < 7; b++)
      if (got[6-b] !== want[6-b])
        text = {text, $sformatf(" %s=%b (want %b)", names[b], got[6-b], want[6-b])};
    return text;
  endfunction

  // chop and out of the last read
  logic chop_seen[128];
  real out_middle, out_low, out_high;

  // compare every cycle against the reference
  always @(posedge clk) begin
    logic [6:0] got, want;
    int valid_start;
    #30;
    got = {pd, rst, clamp, sel, chop, valid, busy};
    want = expected_outputs(ref_active, ref_cycle, ref_wake, ref_tint);
    if (got !== want && ref_active)
      fail($sformatf("cycle %0d of a read at tint %0d twake %0d:%s", ref_cycle, ref_tint, ref_wake,
                     differences(got, want)));
    else if (got !== want) fail($sformatf("in sleep:%s", differences(got, want)));

    if (ref_active) begin
      if (ref_cycle >= ref_wake && ref_cycle < ref_wake + ref_tint)
        chop_seen[ref_cycle-ref_wake] = chop;
      valid_start = ref_wake + ref_tint + 11;
      if (ref_cycle == valid_start) begin
        out_low = out;
        out_high = out;
      end
      if (ref_cycle >= valid_start && ref_cycle < valid_start + 5) begin
        if (out < out_low) out_low = out;
        if (out > out_high) out_high = out;
      end
      if (ref_cycle == valid_start + 2) out_middle = out;
    end
  end

  // count valid windows, and time valid against pd and busy
  int valid_windows = 0;
  realtime valid_rise = 0;
  realtime valid_fall = 0;

  always @(posedge valid) begin
    valid_windows++;
    valid_rise = $realtime;
  end

  always @(negedge valid)
    if (rst_n) begin
      valid_fall = $realtime;
      if (valid_fall - valid_rise != 5 * Period)
        fail($sformatf("valid high for %0.1f ns, want 500", valid_fall - valid_rise));
    end

  // look 1 ns later, so a valid falling on the same edge is counted
  always @(posedge pd)
    if (rst_n && $realtime > 0) begin
      #1;
      if ($realtime - 1 - valid_fall != Period)
        fail($sformatf("pd rose %0.1f ns after valid fell, want 100", $realtime - 1 - valid_fall));
    end

  always @(posedge busy)
    if ($realtime != request_edge)
      fail($sformatf("busy rose at %0.1f ns, the request was taken at %0.1f ns", $realtime,
                     request_edge));

  always @(negedge busy)
    if (rst_n && pd !== 1'b1) fail("busy fell before pd rose");

  // move stimulus between clock edges
  task automatic next_cycle();
    @(posedge clk);
    #60;
  endtask

  // request one read
  task automatic request(input int tint_cycles, input int wake_cycles);
    next_cycle();
    tint = 7'(tint_cycles);
    twake = 8'(wake_cycles);
    read = 1'b1;
    next_cycle();
    read = 1'b0;
  endtask

  // wait for sleep, counting the cycles still busy
  task automatic wait_sleep(output int busy_cycles);
    busy_cycles = 0;
    while (busy) begin
      busy_cycles++;
      next_cycle();
    end
    next_cycle();
  endtask

  // check the valid windows since a count
  task automatic check_windows(input int windows_before, input int want, input string what);
    if (valid_windows - windows_before != want)
      fail($sformatf("%0d valid windows in %s, want %0d", valid_windows - windows_before, what,
                     want));
  endtask

  // one read at a given tint and twake
  task automatic read_once(input int tint_cycles, input int wake_cycles, input int cycles);
    int windows = valid_windows;
    int busy_cycles;
    request(tint_cycles, wake_cycles);
    wait_sleep(busy_cycles);
    if (busy_cycles != cycles)
      fail($sformatf("read at tint %0d twake %0d took %0d cycles, want %0d", tint_cycles,
                     wake_cycles, busy_cycles, cycles));
    check_windows(windows, 1, "one read");
  endtask

  // chop cycles of the last read, against counts worked out by hand
  task automatic check_chop(input int tint_cycles, input int a_cycles, input int b_cycles);
    int a = 0;
    int b = 0;
    for (int i = 0; i < tint_cycles; i++)
      if (chop_seen[i]) b++;
      else a++;
    if (a != a_cycles || b != b_cycles)
      fail($sformatf("tint %0d: %0d A and %0d B cycles, want %0d and %0d", tint_cycles, a, b,
                     a_cycles, b_cycles));
    if ({chop_seen[tint_cycles-4], chop_seen[tint_cycles-3], chop_seen[tint_cycles-2],
         chop_seen[tint_cycles-1]} !== 4'b0110)
      fail($sformatf("tint %0d does not end on A B B A", tint_cycles));
  endtask

  // Requests while busy, each taken at clock edge n after the request
  // (n = 77 falls in the end cycle of a 77-cycle read).
  task automatic request_while_busy(input int edge_a, input int edge_b, input int edge_c);
    int windows = valid_windows;
    int busy_cycles;
    request(40, 20);
    for (int n = 1; n <= 77; n++) begin
      read = (n == edge_a || n == edge_b || n == edge_c);
      next_cycle();
    end
    read = 1'b0;
    wait_sleep(busy_cycles);
    if (busy_cycles != 0) fail($sformatf("%0d cycles busy after a read of 77", busy_cycles));
    check_windows(windows, 1, "a read with requests while busy");
  endtask

  // assert rst_n between clock edges at a cycle of a read
  task automatic reset_during_read(input int at_cycle, input string phase, input logic chop_high);
    request(40, 20);
    repeat (at_cycle) next_cycle();
    if (chop_high && chop !== 1'b1) fail($sformatf("chop low at the reset in %s", phase));
    if (busy !== 1'b1) fail($sformatf("not busy at the reset in %s", phase));
    rst_n = 1'b0;
    #1;
    if ({pd, rst, clamp, sel, chop, valid, busy} !== 7'b1100000)
      fail($sformatf("outputs %b 1 ns after rst_n fell in %s, want sleep",
                     {pd, rst, clamp, sel, chop, valid, busy}, phase));
    repeat (2) next_cycle();
    rst_n = 1'b1;
    repeat (4) next_cycle();
    read_once(4, 5, 26);
  endtask

  // read one pixel row through the model
  task automatic model_read(input int pixel, input real dg, input int tint_cycles,
                            output real level);
    row = pixel;
    dg_pixel = dg;
    read_once(tint_cycles, 20, 20 + tint_cycles + 17);
    level = out_middle;
    if (!(level > -1.0 && level < 1.0))
      fail($sformatf("model out %g V in valid at dg %g", level, dg));
    if (out_high - out_low > 0.3e-3)
      fail($sformatf("model out moved %0.3f mV over valid at dg %g", 1e3 * (out_high - out_low), dg));
    row = -1;
    dg_pixel = 0.0;
  endtask

  // model read against the ideal change from a zero read, within 10 %
  task automatic check_change(input real level, input real zero, input real dg,
                              input int tint_cycles);
    real want = PixelCurrent * dg * tint_cycles * TransferPerCycle;
    real got = level - zero;
    if (!(got / want > 0.9 && got / want < 1.1))
      fail($sformatf("model change %0.2f mV at dg %g tint %0d, want %0.2f mV within 10 %%",
                     1e3 * got, dg, tint_cycles, 1e3 * want));
  endtask

  real zero40, zero20, level;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // hold reset, then release between edges
    repeat (3) next_cycle();
    rst_n = 1'b1;
    repeat (4) next_cycle();

    // read at several tint and twake
    $display("seq_bench: normal reads");
    read_once(40, 20, 77);
    read_once(1, 5, 23);
    read_once(2, 6, 25);
    read_once(3, 7, 27);
    read_once(4, 10, 31);
    read_once(20, 8, 45);
    read_once(64, 30, 111);
    read_once(40, 200, 257);
    read_once(127, 255, 399);

    // count chop groups back from the end of integration
    $display("seq_bench: chop at tint 41, 42, 43");
    read_once(41, 20, 78);
    check_chop(41, 21, 20);
    read_once(42, 20, 79);
    check_chop(42, 21, 21);
    read_once(43, 20, 80);
    check_chop(43, 21, 22);
    read_once(40, 20, 77);
    check_chop(40, 20, 20);

    // read dark, with rst held through T1
    $display("seq_bench: dark reads and short wakes");
    read_once(0, 20, 37);
    read_once(0, 5, 22);
    read_once(0, 0, 22);

    // wake for less than 5 cycles, which acts as 5
    read_once(8, 0, 30);
    read_once(8, 1, 30);
    read_once(8, 3, 30);
    read_once(8, 4, 30);
    read_once(8, 5, 30);
    read_once(8, 6, 31);

    // hold read high for three reads, changing tint during the first
    $display("seq_bench: back-to-back reads");
    begin
      int windows, started, busy_cycles;
      windows = valid_windows;
      started = reads_started;
      next_cycle();
      tint = 7'd10;
      twake = 8'd5;
      read = 1'b1;
      repeat (10) next_cycle();
      tint = 7'd12;
      while (reads_started - started < 3) next_cycle();
      read = 1'b0;
      wait_sleep(busy_cycles);
      if (busy_cycles != 34)
        fail($sformatf("last back-to-back read took %0d cycles, want 34", busy_cycles));
      check_windows(windows, 3, "three back-to-back reads");
    end

    // change tint and twake during a read, which keeps those of its request
    $display("seq_bench: tint and twake changed during a read");
    begin
      int windows, busy_cycles;
      windows = valid_windows;
      request(40, 20);
      tint = 7'd8;
      twake = 8'd5;
      repeat (30) next_cycle();
      tint = 7'd0;
      wait_sleep(busy_cycles);
      if (busy_cycles != 77 - 30)
        fail($sformatf("read with inputs changed busy %0d cycles after the change, want 47",
                       busy_cycles));
      check_windows(windows, 1, "a read with inputs changed");
    end

    // request while busy, which is ignored
    $display("seq_bench: requests while busy");
    request_while_busy(3, 30, 50);
    request_while_busy(20, 60, 61);
    request_while_busy(66, 73, 77);

    // reset during reads, asynchronously
    $display("seq_bench: reset during reads");
    reset_during_read(21, "integrate", 1'b1);
    reset_during_read(72, "valid", 1'b0);
    reset_during_read(2, "wake", 1'b0);

    // read pixels through the model
    $display("seq_bench: reads through the model");
    model_read(0, 0.0, 40, zero40);
    model_read(1, 0.004, 40, level);
    check_change(level, zero40, 0.004, 40);
    if (level <= 0.0) fail($sformatf("model out %0.2f mV at dg +0.004", 1e3 * level));
    model_read(2, -0.004, 40, level);
    check_change(level, zero40, -0.004, 40);
    if (level >= 0.0) fail($sformatf("model out %0.2f mV at dg -0.004", 1e3 * level));
    model_read(3, 0.001, 40, level);
    check_change(level, zero40, 0.001, 40);
    model_read(4, -0.001, 40, level);
    check_change(level, zero40, -0.001, 40);
    model_read(5, 0.0, 20, zero20);
    model_read(6, 0.004, 20, level);
    check_change(level, zero20, 0.004, 20);
    model_read(7, 0.004, 0, level);
    if (level > 2e-3 || level < -2e-3)
      fail($sformatf("dark read through the model %0.2f mV at dg +0.004", 1e3 * level));

    $display("seq_bench.failures = %0d", failures);
    $finish;
  end

  // stop a bench that hangs
  initial begin
    #5_000_000;
    $fatal(1, "seq_bench: no end after 5 ms");
  end

endmodule
