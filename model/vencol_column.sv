// vencol column, real-number model

`timescale 1ns / 1ps

module vencol_column (
  input  logic       pd, rst, clamp, sel, chop,
  input  logic [6:0] code,
  input  real        dg_pixel,
  input  real        dg_blind,
  output real        out
);

  localparam int Rows = 32;
  localparam int Points = 16;

  // scalars that a parameter file must give
  string required [0:29] = '{
    "temp_c", "bolometer_ohm", "tcr", "g_thermal", "c_thermal", "pixel_bias", "blind_bias",
    "pixel_series_ohm", "blind_series_ohm", "vref", "vclamp", "col_rest_a", "col_rest_s",
    "col_cap", "cint", "wu", "rrst", "charge_reset", "charge_chop_ab", "charge_chop_ba",
    "chop_gain", "cc", "ch", "cp", "charge_clamp", "cds_leak_a", "tau_buffer", "tau_bias",
    "tau_dac", "step_ns"};

  // bench bolometers and references
  real temp_c = 27.0;
  real bolometer_ohm = 20e3;
  real tcr = -0.02;
  real g_thermal = 1e-7;
  real c_thermal = 1e-9;
  real pixel_bias = 0.3;
  real blind_bias = 0.3;
  real pixel_series_ohm = 0.0;
  real blind_series_ohm = 0.0;
  real vref = 0.45;
  real vclamp = 0.33;

  // col: other currents and conductance at vref
  // col_rest_s (the conductance besides the bolometers) and col_cap (the
  // capacitance besides Cint) are measured by model_col with vo forced.
  real col_rest_a = 0.0;
  real col_rest_s = 0.0;
  real col_cap = 0.0;

  // trim dac, current into col by raw code
  // lsb_a fills the drawn table only: a parameter file gives the current of
  // each code it is read at, so a file that names lsb_a is refused.
  real lsb_a = 15e-9;
  real dac_a [0:127];
  logic dac_given [0:127];

  // integrator
  real cint = 2e-12;
  real wu = 0.0;
  real rrst = 60e3;
  real charge_reset = 0.0;
  real charge_chop_ab = 0.0;
  real charge_chop_ba = 0.0;
  real chop_gain = 1.0;
  int  curve_points = 0;
  real curve_vo [0:Points-1];
  real curve_err_a [0:Points-1];
  real curve_err_b [0:Points-1];

  // cds and buffer
  real cc = 1e-12;
  real ch = 0.25e-12;
  real cp = 0.08e-12;
  real charge_clamp = 0.0;
  real cds_leak_a = 0.0;
  int  buffer_points = 0;
  real buffer_in [0:Points-1];
  real buffer_out [0:Points-1];
  // buffer settling from a 10 mV step in model_wake
  real tau_buffer = 0.0;

  // wake
  real tau_bias = 0.0;
  real tau_dac = 0.0;

  real step_ns = 1.0;

  // what a parameter file gave
  logic from_file = 1'b0;
  string given [$];
  logic curve_given [0:Points-1][0:2];
  logic buffer_given [0:Points-1][0:1];

  // state
  real rise [0:Rows-1];
  real rise_time [0:Rows-1];
  int  row = Rows - 1;
  real vo, charge, cds, vo_open, level, awake_since;
  real pixel_power = 0.0;
  logic was_rst, was_clamp, was_sel, was_chop, was_pd;

  // piecewise-linear lookup in one of the tables, held flat past its ends
  function automatic real lookup(input int which, input real x);
    int count, i;
    real x0, x1, y0, y1;
    count = (which == 3) ? buffer_points : curve_points;
    if (count == 0) return (which == 3) ? x : 0.0;
    for (i = 0; i < count; i++) begin
      x1 = (which == 3) ? buffer_in[i] : curve_vo[i];
      y1 = (which == 1) ? curve_err_a[i] : (which == 2) ? curve_err_b[i] : buffer_out[i];
      if (i == 0 && x <= x1) return y1;
      if (i > 0 && x <= x1) return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
      x0 = x1;
      y0 = y1;
    end
    return y1;
  endfunction

  // read parameters from +params=FILE
  // With a file, every parameter the model uses must come from it: the drawn
  // values above serve only a run with no file at all.
  task automatic read_params();
    string path, line, name, tail;
    real value;
    int fd, fields, index;
    for (int i = 0; i < 128; i++) dac_given[i] = 1'b0;
    for (int i = 0; i < Points; i++) begin
      for (int j = 0; j < 3; j++) curve_given[i][j] = 1'b0;
      for (int j = 0; j < 2; j++) buffer_given[i][j] = 1'b0;
    end
    if (!$value$plusargs("params=%s", path)) return;
    from_file = 1'b1;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      name = "";
      fields = $sscanf(line, "%s %g", name, value);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "model: no value in the line '%s' of %s", line, path);
      if (has_name(name)) $fatal(1, "model: parameter %s given twice in %s", name, path);
      given.push_back(name);

      // trim dac table, dac_p0 to dac_p63 and dac_m0 to dac_m63
      index = -1;
      if (name.len() > 4 && name.substr(0, 3) == "dac_") begin
        tail = name.substr(5, name.len() - 1);
        index = tail.atoi();
        if (index < 0 || index > 63 || (name.substr(4, 4) != "p" && name.substr(4, 4) != "m"))
          $fatal(1, "model: bad dac entry %s", name);
        if (name.substr(4, 4) == "m") index += 64;
        dac_a[index] = value;
        dac_given[index] = 1'b1;
        continue;
      end

      // table rows, index after the last underscore
      if (name.len() > 5 && (name.substr(0, 4) == "curve" || name.substr(0, 4) == "buffe")) begin
        tail = name.substr(name.len() - 2, name.len() - 1);
        if (tail.substr(0, 0) == "_") tail = tail.substr(1, 1);
        index = tail.atoi();
        if (index < 0 || index >= Points) $fatal(1, "model: table index out of range in %s", name);
      end

      if (name == "temp_c") temp_c = value;
      else if (name == "bolometer_ohm") bolometer_ohm = value;
      else if (name == "tcr") tcr = value;
      else if (name == "g_thermal") g_thermal = value;
      else if (name == "c_thermal") c_thermal = value;
      else if (name == "pixel_bias") pixel_bias = value;
      else if (name == "blind_bias") blind_bias = value;
      else if (name == "pixel_series_ohm") pixel_series_ohm = value;
      else if (name == "blind_series_ohm") blind_series_ohm = value;
      else if (name == "vref") vref = value;
      else if (name == "vclamp") vclamp = value;
      else if (name == "col_rest_a") col_rest_a = value;
      else if (name == "col_rest_s") col_rest_s = value;
      else if (name == "col_cap") col_cap = value;
      else if (name == "cint") cint = value;
      else if (name == "wu") wu = value;
      else if (name == "rrst") rrst = value;
      else if (name == "charge_reset") charge_reset = value;
      else if (name == "charge_chop_ab") charge_chop_ab = value;
      else if (name == "charge_chop_ba") charge_chop_ba = value;
      else if (name == "chop_gain") chop_gain = value;
      else if (name == "cc") cc = value;
      else if (name == "ch") ch = value;
      else if (name == "cp") cp = value;
      else if (name == "charge_clamp") charge_clamp = value;
      else if (name == "cds_leak_a") cds_leak_a = value;
      else if (name == "tau_buffer") tau_buffer = value;
      else if (name == "tau_bias") tau_bias = value;
      else if (name == "tau_dac") tau_dac = value;
      else if (name == "step_ns") step_ns = value;
      else if (name.substr(0, 8) == "curve_vo_") begin
        curve_vo[index] = value;
        curve_given[index][0] = 1'b1;
        if (index >= curve_points) curve_points = index + 1;
      end else if (name.substr(0, 10) == "curve_err_a") begin
        curve_err_a[index] = value;
        curve_given[index][1] = 1'b1;
      end else if (name.substr(0, 10) == "curve_err_b") begin
        curve_err_b[index] = value;
        curve_given[index][2] = 1'b1;
      end else if (name.substr(0, 9) == "buffer_in_") begin
        buffer_in[index] = value;
        buffer_given[index][0] = 1'b1;
        if (index >= buffer_points) buffer_points = index + 1;
      end else if (name.substr(0, 10) == "buffer_out_") begin
        buffer_out[index] = value;
        buffer_given[index][1] = 1'b1;
      end else $fatal(1, "model: unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
    check_given(path);
  endtask

  function automatic logic has_name(input string name);
    foreach (given[i]) if (given[i] == name) return 1'b1;
    return 1'b0;
  endfunction

  // stop on anything the file left out
  task automatic check_given(input string path);
    string missing;
    missing = "";
    foreach (required[i]) if (!has_name(required[i])) missing = {missing, " ", required[i]};
    if (curve_points < 2) missing = {missing, " curve_vo_0 curve_vo_1"};
    for (int i = 0; i < curve_points; i++) begin
      if (!curve_given[i][0]) missing = {missing, $sformatf(" curve_vo_%0d", i)};
      if (!curve_given[i][1]) missing = {missing, $sformatf(" curve_err_a_%0d", i)};
      if (!curve_given[i][2]) missing = {missing, $sformatf(" curve_err_b_%0d", i)};
    end
    if (buffer_points < 2) missing = {missing, " buffer_in_0 buffer_in_1"};
    for (int i = 0; i < buffer_points; i++) begin
      if (!buffer_given[i][0]) missing = {missing, $sformatf(" buffer_in_%0d", i)};
      if (!buffer_given[i][1]) missing = {missing, $sformatf(" buffer_out_%0d", i)};
    end
    if (missing.len() > 0) $fatal(1, "model: %s lacks%s", path, missing);
  endtask

  // drawn dac steps, for a run with no file
  task automatic fill_dac();
    if (from_file) return;
    for (int magnitude = 0; magnitude < 64; magnitude++) begin
      dac_a[magnitude] = magnitude * lsb_a;
      dac_a[magnitude + 64] = -magnitude * lsb_a;
      dac_given[magnitude] = 1'b1;
      dac_given[magnitude + 64] = 1'b1;
    end
  endtask

  // bolometer conductance at its own temperature rise
  function automatic real bolometer_s(input real step, input real heat);
    return (1.0 + step) * $exp(-tcr * (temp_c - 27.0 + heat)) / bolometer_ohm;
  endfunction

  // input error of the ota at this output level and chop state
  function automatic real ota_error(input real level, input logic state);
    return lookup(state ? 2 : 1, level);
  endfunction

  function automatic real buffered(input real input_level);
    return lookup(3, input_level);
  endfunction

  // cool a row's pixel up to now
  task automatic cool(input int index, input real now_s);
    real span;
    span = now_s - rise_time[index];
    if (span > 0.0) rise[index] = rise[index] * $exp(-span * g_thermal / c_thermal);
    rise_time[index] = now_s;
  endtask

  initial begin
    read_params();
    fill_dac();
    for (int i = 0; i < Rows; i++) begin
      rise[i] = 0.0;
      rise_time[i] = 0.0;
    end
    vo = vref;
    charge = 0.0;
    cds = vclamp;
    vo_open = vref;
    level = 0.0;
    out = 0.0;
    awake_since = 0.0;
    was_pd = 1'b1;
    was_rst = 1'b1;
    was_clamp = 1'b0;
    was_sel = 1'b0;
    was_chop = 1'b0;
    forever begin
      if (pd !== 1'b0) begin
        vo = vref;
        charge = 0.0;
        cds = vclamp;
        level = 0.0;
        out = 0.0;
        was_pd = 1'b1;
        @(pd);
      end else begin
        step(step_ns * 1e-9);
        #(step_ns);
      end
    end
  end

  // one time step of the awake column
  task automatic step(input real dt);
    real now_s, awake, bias, dac_share, heat, g_pixel, g_blind, r_pixel, r_blind;
    real err, i_pixel, i_blind, i_col, g_col, x, target, decay, k, c_cds, goal;
    now_s = $realtime * 1e-9;

    // wake from power-down
    if (was_pd) begin
      awake_since = now_s;
      was_pd = 1'b0;
      vo = vref;
      charge = 0.0;
    end
    awake = now_s - awake_since;
    bias = (tau_bias > 0.0) ? 1.0 - $exp(-awake / tau_bias) : 1.0;
    dac_share = (tau_dac > 0.0) ? 1.0 - $exp(-awake / tau_dac) : 1.0;

    // a new row on each select
    if (sel && !was_sel) begin
      row = (row + 1) % Rows;
      cool(row, now_s);
    end

    // a code the file gives no current for
    if (!dac_given[code])
      $fatal(1, "model: the parameter file gives no dac_%s%0d", code[6] ? "m" : "p", code[5:0]);

    // pixel and blind through their row gates
    err = ota_error(vo, chop);
    cool(row, now_s);
    heat = rise[row];
    g_pixel = bolometer_s(dg_pixel, heat);
    g_blind = bolometer_s(dg_blind, 0.0);
    r_pixel = 1.0 / g_pixel + pixel_series_ohm;
    r_blind = 1.0 / g_blind + blind_series_ohm;
    i_pixel = sel ? (pixel_bias - err) / r_pixel : 0.0;
    i_blind = sel ? (blind_bias + err) / r_blind : 0.0;
    g_col = col_rest_s + (sel ? 1.0 / r_pixel + 1.0 / r_blind : 0.0);
    i_col = i_pixel - i_blind + dac_share * dac_a[code] + col_rest_a;

    // pixel heating over this step
    pixel_power = i_pixel * i_pixel / g_pixel;
    decay = $exp(-dt * g_thermal / c_thermal);
    rise[row] = rise[row] * decay + pixel_power / g_thermal * (1.0 - decay);

    // integrate, or settle on the reset level
    if (!rst) begin
      if (was_rst) charge += charge_reset;
      if (chop != was_chop) charge += chop ? charge_chop_ab : charge_chop_ba;
      // Scale by the chopped integrator's gain against one chop state, since
      // the col node rings after each toggle and loses part of the current.
      x = (wu > 0.0) ? g_col / (wu * bias * cint) : 0.0;
      charge += chop_gain * i_col * dt / (1.0 + x);
      vo = vref + err - (charge - col_cap * err) / cint;
      vo = vref + ota_error(vo, chop) - (charge - col_cap * ota_error(vo, chop)) / cint;
    end else begin
      target = vref + err - i_col * rrst;
      vo = target + (vo - target) * $exp(-dt / (rrst * cint));
      charge = cint * (vref + err - vo) + col_cap * err;
    end

    // clamp-type cds and hold
    c_cds = cc + ch + cp;
    k = cc / c_cds;
    if (clamp) cds = vclamp;
    else begin
      if (was_clamp) begin
        vo_open = vo;
        cds = vclamp + charge_clamp / c_cds;
      end
      cds += k * (vo - vo_open) + cds_leak_a * dt / c_cds;
      vo_open = vo;
    end

    // buffer
    goal = buffered(cds) - vclamp;
    if (tau_buffer > 0.0) level = goal + (level - goal) * $exp(-dt / tau_buffer);
    else level = goal;
    out = level;

    was_rst = rst;
    was_clamp = clamp;
    was_sel = sel;
    was_chop = chop;
  endtask

endmodule
