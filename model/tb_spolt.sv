// Spolt: testbench of the real-number model (spolt.sv). Everything it runs comes from its
// plusargs and files:
//   +params=FILE  lines "NAME = value" (SI units); blank lines and lines starting with # are
//                 skipped; every parameter of the model must be given, once.
//   +stim=FILE    one line a period, "vin_diff vload_diff hold_ns" (vin held over the period's
//                 ph1, vload the load's level at ph2's rise); or one line
//                 "sine AMPL_V FREQ_HZ NPERIODS": vin = AMPL*sin(2*pi*FREQ*t), vload = 0,
//                 holds of 47 ns. Blank lines and lines starting with # are skipped.
//   +out=FILE     one line a period: "period_index t_capture_s vout_at_capture", the output
//                 at ph2's fall (what the next stage captures).
//   +wave=FILE    (optional) the hold of every period whose hold is longer than 100 ns:
//                 "period_index t_since_ph2_rise_s vout" every 50 ps from ph2's rise, and
//                 the value at ph2's fall.
//   +seed=N       the noise seed.
// A missing plusarg or file, a garbled line, an unknown, repeated, out-of-range or missing
// parameter stops the run with $fatal (non-zero exit).
//
// Clock of each period (times from the period's start): ph1 rises at 1 ns and falls at
// 48 ns; ph2 rises 3 ns after ph1 falls (51 ns) and falls hold_ns later; the next period
// starts 2 ns after ph2's fall, so its ph1 rises 3 ns after it. With hold_ns = 47 this is
// the 100 ns period of 10 MS/s (ph1 1..48 ns, ph2 51..98 ns); longer holds stretch it.
// vin and vload of a step line are applied at the period's start.

`timescale 1ps/1fs

module tb_spolt;

  parameter real STEP_PS = 50.0;           // time step [ps] of the model's hold output and of
                                           //   the sine input (iverilog -Ptb_spolt.STEP_PS=10
                                           //   for another); model/README.md, "Time step"
  localparam real PH1_RISE_PS = 1000.0;    // ph1 rises 1 ns into the period
  localparam real PH1_HIGH_PS = 47000.0;   // ph1 high 47 ns (1..48 ns)
  localparam real GAP_PS = 3000.0;         // both phases low 3 ns between them (non-overlap)
  localparam real SINE_HOLD_NS = 47.0;     // hold of a sine period: the 100 ns clock
  localparam real WAVE_STEP_PS = 50.0;     // waveform record step [ps]
  localparam real WAVE_MIN_HOLD_PS = 100000.0;  // holds longer than this are recorded
  localparam real READ_PS = 0.001;         // read vout 1 fs after an instant, when the
                                           //   model's update at that instant has been made
  localparam real S_PER_PS = 1e-12;

  logic ph1, ph2;
  real vin, vload, vout;

  spolt_model #(.STEP_PS(STEP_PS)) dut (
    .ph1(ph1), .ph2(ph2), .vin(vin), .vload(vload), .vout(vout)
  );

  // Stimulus
  bit  is_sine;
  real sine_ampl_v, sine_freq_hz;
  real st_vin[$], st_vload[$], st_hold_ns[$];
  int  nperiods;

  string params_path, stim_path, out_path, wave_path;
  int seed_arg;
  int fd_out, fd_wave;

  // ---- Line reading ----
  function automatic bit is_space(input byte c);
    return c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d;
  endfunction

  function automatic string trim(input string s);
    int a, b;
    a = 0;
    b = s.len() - 1;
    while (a <= b && is_space(s[a])) a++;
    while (b >= a && is_space(s[b])) b--;
    if (a > b) return "";
    return s.substr(a, b);
  endfunction

  function automatic bit has_space(input string s);
    for (int i = 0; i < s.len(); i++) if (is_space(s[i])) return 1'b1;
    return 1'b0;
  endfunction

  // ok = 1 when s is one finite number and nothing else, then v is that number.
  task automatic parse_real(input string s, output bit ok, output real v);
    /* verilator lint_off UNUSEDSIGNAL */
    string rest;  // trailing text: $sscanf's count of it is what is read
    /* verilator lint_on UNUSEDSIGNAL */
    v = 0.0;
    ok = 1'b0;
    if (s != "") ok = $sscanf(s, "%f%s", v, rest) == 1 && v == v && v - v == 0.0;
  endtask

  // The next line of a file that holds something: trimmed, blank lines and # comments
  // skipped, lineno counting every line read; more is 0 at the end of the file.
  // (a task: Icarus takes only inputs in a function)
  task automatic next_line(input int fd, inout int lineno, output string line, output bit more);
    int n;
    more = 1'b0;
    while (!more) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) return;
      lineno++;
      line = trim(line);
      more = !(line == "" || line[0] == "#");
    end
  endtask

  task automatic read_params(input string path);
    int fd, lineno, eq;
    bit more;
    string line, name, val, msg;
    real v;
    bit ok;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", path);
    lineno = 0;
    while (1) begin
      next_line(fd, lineno, line, more);
      if (!more) break;
      eq = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "=" && eq < 0) eq = i;
      if (eq <= 0 || eq == line.len() - 1)
        $fatal(1, "%s:%0d: not a line NAME = value: %s", path, lineno, line);
      name = trim(line.substr(0, eq - 1));
      val = trim(line.substr(eq + 1, line.len() - 1));
      if (name == "" || has_space(name))
        $fatal(1, "%s:%0d: not a parameter name: %s", path, lineno, name);
      parse_real(val, ok, v);
      if (!ok)
        $fatal(1, "%s:%0d: %s: not a finite number: %s", path, lineno, name, val);
      msg = dut.set_param(name, v);
      if (msg != "") $fatal(1, "%s:%0d: %s", path, lineno, msg);
    end
    $fclose(fd);
    msg = dut.missing_params();
    if (msg != "") $fatal(1, "%s: missing parameter(s):%s", path, msg);
  endtask

  task automatic read_stim(input string path);
    int fd, lineno, c, np;
    bit more;
    string line, word;
    /* verilator lint_off UNUSEDSIGNAL */
    string rest;  // trailing text: $sscanf's count of it is what is read
    /* verilator lint_on UNUSEDSIGNAL */
    real a, b, h;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "stim: cannot open %s", path);
    lineno = 0;
    is_sine = 1'b0;
    nperiods = 0;
    while (1) begin
      next_line(fd, lineno, line, more);
      if (!more) break;
      if (is_sine) $fatal(1, "%s:%0d: a line after the sine line: %s", path, lineno, line);
      word = "";
      c = $sscanf(line, "%s", word);
      if (word == "sine") begin
        if (nperiods != 0) $fatal(1, "%s:%0d: a sine line after step lines", path, lineno);
        c = $sscanf(line, "sine %f %f %d%s", a, b, np, rest);
        if (c != 3 || !(a == a && a - a == 0.0) || !(b > 0.0 && b - b == 0.0) || np < 1)
          $fatal(1, "%s:%0d: not a line sine AMPL_V FREQ_HZ NPERIODS: %s", path, lineno, line);
        is_sine = 1'b1;
        sine_ampl_v = a;
        sine_freq_hz = b;
        nperiods = np;
        for (int i = 0; i < np; i++) begin
          st_vin.push_back(0.0);
          st_vload.push_back(0.0);
          st_hold_ns.push_back(SINE_HOLD_NS);
        end
      end else begin
        c = $sscanf(line, "%f %f %f%s", a, b, h, rest);
        if (c != 3 || !(a == a && a - a == 0.0) || !(b == b && b - b == 0.0)
            || !(h > 0.0 && h - h == 0.0))
          $fatal(1, "%s:%0d: not a line vin_diff vload_diff hold_ns (hold above 0): %s",
                 path, lineno, line);
        st_vin.push_back(a);
        st_vload.push_back(b);
        st_hold_ns.push_back(h);
        nperiods++;
      end
    end
    $fclose(fd);
    if (nperiods == 0) $fatal(1, "%s: no period in the stimulus", path);
  endtask

  /* verilator lint_off ZERODLY */  // never #0: guarded by the comparison
  task automatic wait_until(input real t_ps);
    if (t_ps > $realtime) #(t_ps - $realtime);
  endtask
  /* verilator lint_on ZERODLY */

  // ---- Sine input: held over each step at its mid-step value ----
  initial begin
    vin = 0.0;
    wait (nperiods > 0);
    if (is_sine) begin
      forever begin
        vin = sine_ampl_v * $sin(2.0 * 3.14159265358979323846 * sine_freq_hz
                                 * ($realtime + 0.5 * STEP_PS) * S_PER_PS);
        #(STEP_PS);
      end
    end
  end

  // ---- Main sequence ----
  initial begin : main
    real t0_ps, t_rise_ps, t_fall_ps, hold_ps, vcap, tw;
    bit wave_on, rec;
    int k;

    ph1 = 1'b0;
    ph2 = 1'b0;
    vload = 0.0;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "no +stim=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("seed=%d", seed_arg)) $fatal(1, "no +seed=N");
    wave_on = $value$plusargs("wave=%s", wave_path);

    if (WAVE_STEP_PS != STEP_PS * $rtoi(WAVE_STEP_PS / STEP_PS + 0.5))
      $fatal(1, "the waveform step (%g ps) is not a multiple of the time step (%g ps)",
             WAVE_STEP_PS, STEP_PS);
    read_params(params_path);
    dut.seed = seed_arg;
    read_stim(stim_path);

    fd_out = $fopen(out_path, "w");
    if (fd_out == 0) $fatal(1, "out: cannot open %s", out_path);
    if (wave_on) begin
      fd_wave = $fopen(wave_path, "w");
      if (fd_wave == 0) $fatal(1, "wave: cannot open %s", wave_path);
    end

    t0_ps = 0.0;
    for (int p = 0; p < nperiods; p++) begin
      wait_until(t0_ps);
      if (!is_sine) vin = st_vin[p];
      vload = st_vload[p];
      hold_ps = st_hold_ns[p] * 1000.0;
      rec = wave_on && hold_ps > WAVE_MIN_HOLD_PS;

      wait_until(t0_ps + PH1_RISE_PS);
      ph1 = 1'b1;
      wait_until(t0_ps + PH1_RISE_PS + PH1_HIGH_PS);
      ph1 = 1'b0;
      t_rise_ps = t0_ps + PH1_RISE_PS + PH1_HIGH_PS + GAP_PS;
      t_fall_ps = t_rise_ps + hold_ps;
      wait_until(t_rise_ps);
      ph2 = 1'b1;
      if (rec) begin
        k = 0;
        tw = 0.0;
        while (tw < hold_ps) begin
          wait_until(t_rise_ps + tw + READ_PS);
          $fdisplay(fd_wave, "%0d %.9e %.17e", p, tw * S_PER_PS, vout);
          k++;
          tw = k * WAVE_STEP_PS;
        end
      end
      wait_until(t_fall_ps);
      ph2 = 1'b0;
      wait_until(t_fall_ps + READ_PS);
      vcap = vout;
      $fdisplay(fd_out, "%0d %.15e %.17e", p, t_fall_ps * S_PER_PS, vcap);
      if (rec) $fdisplay(fd_wave, "%0d %.9e %.17e", p, hold_ps * S_PER_PS, vcap);
      t0_ps = t_fall_ps + GAP_PS - PH1_RISE_PS;
    end

    $fclose(fd_out);
    if (wave_on) $fclose(fd_wave);
    $finish;
  end

endmodule
