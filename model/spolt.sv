// Spolt: real-number model of the stage, a fully differential flip-around switched-capacitor
// sample-and-hold (Cs = 1 pF a side, 2 pF next-stage load a side, 10 MS/s; ph1 samples,
// ph2 holds). Differential quantities only, in volts; times in seconds.
//
// Sample (ph1 high):  dvs/dt = (vin - vs) / TAU_S,  TAU_S = (R_SRC_OHM + R_SW_OHM) * CS_F
//                     vout = 0 (S4 shorts the outputs)
// ph1 falls:          vs frozen, plus n * sqrt(2 k T / CS_F) * NOISE_EXCESS when NOISE_ON
//                     (n a unit Gaussian from $dist_normal on the seed variable `seed`)
// Hold (ph2 high), t from ph2's rise, v_l = vload at ph2's rise:
//   static target     v_T = VOS + vs*(1 - E_LIN) + H2*vs^2 - H3*vs^3
//   kick              0 <= t < T_K:    v = v_K * t / T_K,                  v_K = KAPPA * v_l
//   slew              T_K <= t < t_L:  v = v_K + sign(v_T - v_K) * SR * (t - T_K),
//                     t_L = T_K + (|v_T - v_K| - V_L) / SR if |v_T - v_K| > V_L, else T_K
//                     (V_L < 0: the slew ends |V_L| past v_T, an overshoot that then decays)
//   linear settling   t >= t_L:        v = v_T - e_L*((1 - A_D)*exp(-(t - t_L)/TAU1)
//                                                    + A_D*exp(-(t - t_L)/TAU_D)),
//                     e_L = v_T - v(t_L)
// ph2 falls:          vout keeps the value it had at the fall (what the next stage captured)
//                     until ph1 rises.
//
// The hold is closed-form in t and evaluated, not integrated: its values at the model's time
// steps and at ph2's fall are exact whatever the step. The sampling RC is advanced at every
// change of vin with the exact solution for an input held over the interval, so a step
// input is sampled exactly and a sine is sampled to the accuracy of the step at which the
// testbench holds it (tb_spolt.sv: 50 ps, held at its mid-step value).
//
// Parameters are real variables, not module parameters, so that a testbench sets them at run
// time from a file: set_param(NAME, value) for each, then missing_params() (tb_spolt.sv).
// They have no defaults: they are fitted per corner and mismatch sample (model/README.md),
// and a hold started before all are set stops the run.
//
// Supply and temperature enter only through the parameters (TEMP_C for kT/C).
// Icarus Verilog 13 takes the real ports directly (iverilog -g2012); no $realtobits wires.

`timescale 1ps/1fs

// Lint (verilator --lint-only -Wall --timing model/spolt.sv): Verilator's
// synthesis-style warnings do not apply to an event-driven model, and are off here:
/* verilator lint_off DECLFILENAME */  // spolt.sv holds spolt_model, the stage's model
/* verilator lint_off BLKSEQ */        // blocking assignments in event processes, by design
/* verilator lint_off SYNCASYNCNET */  // vin is read on its own changes and at ph1's edges

module spolt_model #(
  parameter real STEP_PS = 50.0  // time step of the hold output [ps]: vout is refreshed at
                                 // this step from ph2's rise (closed form, exact at each step)
) (
  input  logic ph1,    // sample phase (the user's clock): Cs tracks vin, S4 shorts the outputs
  input  logic ph2,    // hold phase: Cs flipped around the OTA, next stage's load attached
  input  real  vin,    // differential input source voltage [V], behind R_SRC_OHM a side
  input  real  vload,  // next stage's load level, differential [V]: read at ph2's rise
  output real  vout    // differential output [V]
);

  localparam real S_PER_TU = 1e-12;     // seconds per time unit (`timescale 1ps)
  localparam real K_B_J_PER_K = 1.380649e-23;  // Boltzmann constant [J/K]
  localparam real ZERO_C_K = 273.15;    // 0 C in kelvin

  // ---- Parameters (set at run time by set_param; SI units) ----
  // Sampling
  real R_SRC_OHM;     // source resistance a side [ohm] (the bench's column buffer: 1 kohm)
  real R_SW_OHM;      // on-resistance of the sampling path a side [ohm] (S1 and S2 in series)
  real CS_F;          // sampling capacitor a side [F]
  real TEMP_C;        // temperature [C], for kT/C
  real NOISE_EXCESS;  // rms of the total sampled-and-held noise over bare sqrt(2kT/Cs) [1]
  real NOISE_ON;      // 1: add the sampled noise at ph1's fall; 0: none
  // Static transfer of the hold
  real VOS;           // output offset [V]
  real E_LIN;         // linear static error [1]: 1/(beta*A0) of the finite loop gain plus
                      //   any other static gain error
  real H2;            // even-order coefficient [1/V], from mismatch
  real H3;            // compression [1/V^2]: loop gain falling with swing,
                      //   A(v) = A0/(1 + (v/V_C)^2), so the static error v/(beta*A(v)) grows as v^3
  // Dynamics of the hold
  real T_K;           // kick duration [s]: the output moves from 0 to v_K over [0, T_K)
  real KAPPA;         // kick [1]: v_K = KAPPA * v_l, charge shared with the load that starts at v_l
  real SR;            // slew rate [V/s]
  real V_L;           // error at which slewing ends and linear settling starts [V]; negative
                      //   when the slew ends past v_T (the transistors' overshoot at fast)
  real TAU1;          // dominant closed-loop time constant [s]: 1/(2*pi*beta*f_u)
  real A_D;           // share of the linear-settling error in the booster doublet [1]
  real TAU_D;         // time constant of the booster doublet [s]

  localparam int NPARAM = 17;
  bit [NPARAM-1:0] have_param;   // set_param has set parameter i (order of names below)
  bit params_ok;                 // all parameters set and in range (missing_params)

  /* verilator lint_off UNUSEDSIGNAL */  // its use in $dist_normal is not counted by the linter
  integer seed;                  // noise seed, set by the testbench before the first ph1 fall
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- State ----
  real vs;           // voltage on Cs, differential [V]
  real t_vs_s;       // time of vs's last update [s]
  real vin_held;     // vin over the interval since t_vs_s [V]
  bit  tracking;     // ph1 high: vs follows vin
  bit  holding;      // ph2 high: vout follows the hold waveform
  real t_h_s;        // time of ph2's rise [s]
  real v_t;          // static target of this hold [V]
  real v_l;          // load level at ph2's rise [V]
  real v_k;          // end of the kick [V]
  real t_l_s;        // end of slewing, from ph2's rise [s]
  real dir;          // direction of the slew: sign(v_T - v_K)
  real e_l;          // error at t_L [V]

  initial begin
    have_param = '0;
    params_ok = 1'b0;
    vs = 0.0;
    t_vs_s = 0.0;
    vin_held = 0.0;
    tracking = 1'b0;
    holding = 1'b0;
    vout = 0.0;
  end

  function automatic real now_s();
    return $realtime * S_PER_TU;
  endfunction

  function automatic bit finite(input real x);
    return (x == x) && (x - x == 0.0);
  endfunction

  function automatic real tau_s_s();  // sampling time constant [s]
    return (R_SRC_OHM + R_SW_OHM) * CS_F;
  endfunction

  function automatic real ktc_rms_v();  // sampled noise, differential rms [V]
    return $sqrt(2.0 * K_B_J_PER_K * (TEMP_C + ZERO_C_K) / CS_F) * NOISE_EXCESS;
  endfunction

  // Set one parameter by name. Returns "" when taken, else why not.
  function automatic string set_param(input string name, input real v);
    int i;
    string bad;
    i = -1;
    bad = "";
    if (!finite(v)) return $sformatf("%s: value is not a finite number", name);
    if      (name == "R_SRC_OHM")    begin i = 0;  R_SRC_OHM = v;    if (v < 0.0) bad = "below 0"; end
    else if (name == "R_SW_OHM")     begin i = 1;  R_SW_OHM = v;     if (v < 0.0) bad = "below 0"; end
    else if (name == "CS_F")         begin i = 2;  CS_F = v;         if (v <= 0.0) bad = "not above 0"; end
    else if (name == "TEMP_C")       begin i = 3;  TEMP_C = v;       if (v <= -ZERO_C_K) bad = "not above -273.15"; end
    else if (name == "NOISE_EXCESS") begin i = 4;  NOISE_EXCESS = v; if (v < 0.0) bad = "below 0"; end
    else if (name == "NOISE_ON")     begin i = 5;  NOISE_ON = v;     if (v != 0.0 && v != 1.0) bad = "not 0 or 1"; end
    else if (name == "VOS")          begin i = 6;  VOS = v;   end
    else if (name == "E_LIN")        begin i = 7;  E_LIN = v; end
    else if (name == "H2")           begin i = 8;  H2 = v;    end
    else if (name == "H3")           begin i = 9;  H3 = v;    end
    else if (name == "T_K")          begin i = 10; T_K = v;          if (v < 0.0) bad = "below 0"; end
    else if (name == "KAPPA")        begin i = 11; KAPPA = v;        if (v < 0.0 || v > 1.0) bad = "outside 0..1"; end
    else if (name == "SR")           begin i = 12; SR = v;           if (v <= 0.0) bad = "not above 0"; end
    else if (name == "V_L")          begin i = 13; V_L = v;   end  // negative: the slew passes v_T
    else if (name == "TAU1")         begin i = 14; TAU1 = v;         if (v <= 0.0) bad = "not above 0"; end
    else if (name == "A_D")          begin i = 15; A_D = v;   end
    else if (name == "TAU_D")        begin i = 16; TAU_D = v;        if (v <= 0.0) bad = "not above 0"; end
    if (i < 0) return $sformatf("unknown parameter %s", name);
    if (bad != "") return $sformatf("%s = %g: %s", name, v, bad);
    if (have_param[i]) return $sformatf("%s given twice", name);
    have_param[i] = 1'b1;
    return "";
  endfunction

  // The names of the parameters not yet set ("" when all are), and params_ok.
  function automatic string missing_params();
    string miss;
    miss = "";
    if (!have_param[0])  miss = {miss, " R_SRC_OHM"};
    if (!have_param[1])  miss = {miss, " R_SW_OHM"};
    if (!have_param[2])  miss = {miss, " CS_F"};
    if (!have_param[3])  miss = {miss, " TEMP_C"};
    if (!have_param[4])  miss = {miss, " NOISE_EXCESS"};
    if (!have_param[5])  miss = {miss, " NOISE_ON"};
    if (!have_param[6])  miss = {miss, " VOS"};
    if (!have_param[7])  miss = {miss, " E_LIN"};
    if (!have_param[8])  miss = {miss, " H2"};
    if (!have_param[9])  miss = {miss, " H3"};
    if (!have_param[10]) miss = {miss, " T_K"};
    if (!have_param[11]) miss = {miss, " KAPPA"};
    if (!have_param[12]) miss = {miss, " SR"};
    if (!have_param[13]) miss = {miss, " V_L"};
    if (!have_param[14]) miss = {miss, " TAU1"};
    if (!have_param[15]) miss = {miss, " A_D"};
    if (!have_param[16]) miss = {miss, " TAU_D"};
    if (miss == "" && tau_s_s() <= 0.0) miss = " (R_SRC_OHM + R_SW_OHM) * CS_F must be above 0";
    params_ok = (miss == "");
    return miss;
  endfunction

  // ---- Sampling ----
  // Advance vs to time t_s with vin_held over the interval (exact), then take the present vin.
  task automatic track_to(input real t_s);
    if (tracking && t_s > t_vs_s)
      vs = vin_held + (vs - vin_held) * $exp(-(t_s - t_vs_s) / tau_s_s());
    t_vs_s = t_s;
    vin_held = vin;
  endtask

  always @(posedge ph1) begin
    if (!params_ok) $fatal(1, "spolt_model: ph1 rose before all parameters were set");
    if (ph2) $fatal(1, "spolt_model: ph1 rose while ph2 is high (phases overlap)");
    vout = 0.0;          // S4 shorts the outputs
    t_vs_s = now_s();
    vin_held = vin;
    tracking = 1'b1;
  end

  always @(vin) if (tracking) track_to(now_s());

  always @(negedge ph1) begin
    if (tracking) begin
      track_to(now_s());
      tracking = 1'b0;
      if (NOISE_ON == 1.0)  // unit Gaussian, resolution 1e-6 of its sigma
        vs = vs + ktc_rms_v() * ($dist_normal(seed, 0, 1000000) / 1.0e6);
    end
  end

  // ---- Hold ----
  function automatic real hold_v(input real t);  // output at t [s] from ph2's rise
    if (t < T_K)
      return v_k * t / T_K;                      // kick (T_K > 0 here)
    if (t < t_l_s)
      return v_k + dir * SR * (t - T_K);         // slew
    return v_t - e_l * ((1.0 - A_D) * $exp(-(t - t_l_s) / TAU1)
                        + A_D * $exp(-(t - t_l_s) / TAU_D));  // linear settling
  endfunction

  task automatic start_hold();
    if (!params_ok) $fatal(1, "spolt_model: ph2 rose before all parameters were set");
    if (ph1) $fatal(1, "spolt_model: ph2 rose while ph1 is high (phases overlap)");
    t_h_s = now_s();
    v_l = vload;
    v_t = VOS + vs * (1.0 - E_LIN) + H2 * vs**2 - H3 * vs**3;
    v_k = KAPPA * v_l;
    dir = (v_t >= v_k) ? 1.0 : -1.0;
    if (dir * (v_t - v_k) > V_L) begin
      t_l_s = T_K + (dir * (v_t - v_k) - V_L) / SR;
      e_l = dir * V_L;
    end else begin
      t_l_s = T_K;
      e_l = v_t - v_k;
    end
    holding = 1'b1;
  endtask

  always @(posedge ph2) begin
    start_hold();
    while (holding) begin
      vout = hold_v(now_s() - t_h_s);
      #(STEP_PS);
    end
  end

  always @(negedge ph2) begin
    if (holding) begin
      vout = hold_v(now_s() - t_h_s);  // the value at the fall, kept until ph1
      holding = 1'b0;
    end
  end

endmodule
/* verilator lint_on DECLFILENAME */
/* verilator lint_on BLKSEQ */
/* verilator lint_on SYNCASYNCNET */
