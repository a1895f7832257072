# Spolt: real-number model

`spolt.sv` (module `spolt_model`) is a behavioural model of the whole stage: the flip-around
switched-capacitor sample-and-hold with Cs = 1 pF a side, its OTA and the next stage's 2 pF
load a side, at 10 MS/s. It works on differential voltages only (real numbers, volts) and is
written for Icarus Verilog (`iverilog -g2012`). `tb_spolt.sv` (module `tb_spolt`) drives it
from files; `run_model.py` compiles and runs the two and reads what they write. Its
parameters are fitted per corner and mismatch sample from the transistor benches by the
`model` bench, which sets all of them: the model has no defaults, and none of its values
stands for a corner.

## Equations
Ports: `ph1`, `ph2` (the user's phases), `vin` (differential input source voltage), `vload`
(the next stage's load level, read at ph2's rise), `vout` (differential output).

- Sample, ph1 high: `dvs/dt = (vin - vs) / TAU_S`, `TAU_S = (R_SRC_OHM + R_SW_OHM) * CS_F`;
  `vout = 0` (S4 shorts the outputs). vs starts from the last sample's value.
- ph1 falls: vs is frozen, plus `n * sqrt(2 k T / CS_F) * NOISE_EXCESS` when `NOISE_ON` is 1
  (`T = TEMP_C + 273.15`; n a unit Gaussian from `$dist_normal` on the seed given by
  `+seed`, so that a seed gives the same record).
- Hold, ph2 high, t from ph2's rise, `v_l` = vload at ph2's rise:
  - static target: `v_T = VOS + vs*(1 - E_LIN) + H2*vs^2 - H3*vs^3`
  - kick, `0 <= t < T_K`: `v = v_K * t / T_K`, `v_K = KAPPA * v_l`
  - slew, `T_K <= t < t_L`: `v = v_K + sign(v_T - v_K) * SR * (t - T_K)`, with
    `t_L = T_K + (|v_T - v_K| - V_L) / SR` when `|v_T - v_K| > V_L`, else `t_L = T_K`
    (V_L < 0: the slew ends |V_L| past v_T, an overshoot that then decays)
  - linear settling, `t >= t_L`:
    `v = v_T - e_L*((1 - A_D)*exp(-(t - t_L)/TAU1) + A_D*exp(-(t - t_L)/TAU_D))`,
    `e_L = v_T - v(t_L)`
- ph2 falls: vout keeps its value at the fall (what the next stage captured) until ph1.

The hold is evaluated in closed form at each time step, not integrated, so its values at
the steps and at ph2's fall are exact whatever the step. The sampling RC is advanced at
every change of vin by the exact solution for an input held over the interval.

## Parameters
All are given in the parameter file, in SI units; `run_model.PARAM_NAMES` lists them.

| name | unit | meaning |
|---|---|---|
| `R_SRC_OHM` | ohm | source resistance a side (the benches' column buffer: 1 kohm) |
| `R_SW_OHM` | ohm | on-resistance of the sampling path a side (S1 and S2 in series) |
| `CS_F` | F | sampling capacitor a side |
| `TEMP_C` | C | temperature, for kT/C |
| `NOISE_EXCESS` | 1 | rms of the total sampled-and-held noise over bare sqrt(2kT/Cs) |
| `NOISE_ON` | 0 or 1 | add the sampled noise at ph1's fall |
| `VOS` | V | output offset |
| `E_LIN` | 1 | linear static error: 1/(beta*A0) of the finite loop gain plus any other static gain error |
| `H2` | 1/V | even-order coefficient, from mismatch |
| `H3` | 1/V^2 | compression: the loop gain falls with swing, A(v) = A0/(1 + (v/V_C)^2), so the static error v/(beta*A(v)) grows as v^3 |
| `T_K` | s | kick duration |
| `KAPPA` | 1 (0 to 1) | kick: v_K = KAPPA * v_l, charge shared with the load that starts at v_l |
| `SR` | V/s | slew rate |
| `V_L` | V | error at which slewing ends (negative: the slew ends past v_T, an overshoot) |
| `TAU1` | s | dominant closed-loop time constant, 1/(2*pi*beta*f_u) |
| `A_D` | 1 | share of the linear-settling error in the booster doublet (either sign) |
| `TAU_D` | s | time constant of the booster doublet |

A parameter that is missing, unknown, given twice, not a finite number or out of its range
(CS_F, SR, TAU1, TAU_D above 0; R_SRC_OHM, R_SW_OHM, NOISE_EXCESS, T_K at least 0;
KAPPA 0 to 1; NOISE_ON 0 or 1; TEMP_C above -273.15) stops the run with `$fatal`.

## Testbench and files
`vvp spolt_model.vvp +params=FILE +stim=FILE +out=FILE [+wave=FILE] +seed=N`
- params: `NAME = value` lines; blank lines and lines starting with `#` are skipped.
- stim: one line a period, `vin_diff vload_diff hold_ns` (vin held over the period's ph1,
  vload the load's level at ph2's rise), or one line `sine AMPL_V FREQ_HZ NPERIODS`
  (vin = AMPL*sin(2*pi*FREQ*t) from t = 0, vload = 0, holds of 47 ns).
- Clock of each period: ph1 rises 1 ns after the period's start and falls at 48 ns; ph2
  rises at 51 ns and falls hold_ns later; the next period's ph1 rises 3 ns after that. With
  47 ns holds this is the 100 ns clock (ph1 1..48 ns, ph2 51..98 ns).
- out: `period_index t_capture_s vout_at_capture`, the output at ph2's fall.
- wave: for each hold longer than 100 ns, `period_index t_since_ph2_rise_s vout` every
  50 ps, and the value at ph2's fall.

## Time step
50 ps (`tb_spolt.STEP_PS`, also the model's default `STEP_PS`): the hold output is refreshed
at this step and the sine input is held over each step at its mid-step value. Runs made on
this machine (Icarus 13, one core), a 1024-period sine of 1 V at 497/1024 of 10 MS/s with
TAU_S = 1.1 ns and H3 = 4e-3: 4.4 s at 50 ps, 23.9 s at 10 ps
(`iverilog -Ptb_spolt.STEP_PS=10 ...`); the held samples of the two differ by at most
5.5 uV, a linear effect of the input's staircase (a shift of about 0.2 ps of the sampling
instant), and SFDR and SNDR agree to 1e-5 dB (59.98 dB both). Step inputs and the hold
waveform do not depend on the step. The waveform step must be a multiple of the time step
(the testbench stops otherwise). With the parameters the `model` bench fits, the
noise-free 1024-point record reads an SFDR of 125.5 dBc wherever the fitted cubic is
smaller than that (tt, slow_cold and two mismatch samples in the CI run of docs/review.md):
that is the floor of the 50 ps staircase, not a figure of the stage.

## Running it
From the repository root:
```
python3 -c '
from model import run_model as m
p = dict(R_SRC_OHM=1e3, R_SW_OHM=100, CS_F=1e-12, TEMP_C=27, NOISE_EXCESS=1, NOISE_ON=0,
         VOS=0, E_LIN=0, H2=0, H3=0, T_K=1e-9, KAPPA=0.3, SR=1e8, V_L=0.1, TAU1=3e-9,
         A_D=0, TAU_D=1e-7)          # example values, not a corner
rec, wave = m.run(p, ["-1 1 47", "1 -1 400"], "build/model", seed=1, wave=True)
print(rec.vout, wave[1][1][800])'
```
`run_model.compile(workdir)` writes `workdir/spolt_model.vvp` (`run` compiles when it is
missing or older than the sources); `run(params, stim_lines, workdir, seed, wave=False)`
returns `(records, wave)`: records with arrays `index`, `t_s` (ph2's fall) and `vout`, and
`{period: (t since ph2's rise, vout)}` for the holds longer than 100 ns, or None.
`run_files` does the same on files already written. Every failure raises
`run_model.ModelError`. One run at a time a workdir (its files are `params.txt`,
`stim.txt`, `out.txt`, `wave.txt`).

Tests: `python3 -m pytest -q tests/test_model.py` (known answers: first order and its time
constant doubled, slew, kick, doublet, sampling time constant, static transfer in both
orders of sign, kT/C noise and its seed, the third harmonic of a 1024-point sine; and each
missing or garbled input, which must raise). About 10 s; without Icarus they fail.

Lint: `verilator --lint-only -Wall --timing --top-module tb_spolt model/spolt.sv
model/tb_spolt.sv` passes (Verilator 5.046; the synthesis-style warnings that do not apply
to an event-driven model are turned off in the sources, each with its reason). The model is
not simulated with Verilator.

## What it leaves out
- Common mode: the output CM, the CMFB and its settling appear only as far as they move the
  differential output (the slow CM-coupled tail is what the doublet term stands for).
- Supply noise and supply rejection; supply and temperature enter only through the fitted
  parameters (and TEMP_C for kT/C).
- Charge injection and clock feedthrough of the switches, other than what the fitted
  static terms (VOS, E_LIN, H2, H3) hold; the sampling path's resistance is one constant,
  so the model makes no sampling distortion from the switches.
- Noise other than the sampled noise of Cs, scaled by NOISE_EXCESS (the OTA's noise in hold
  is in that factor only as a total); clock jitter.
- One slew rate for both directions (the bench takes the mean of the rising and falling
  steps' fits); the kick depends on the load's level only; the hold starts from vout = 0
  (S4's reset), with no memory of the last hold.
- A ring at the end of the slew: where the transistors' output passes its final value after
  the slew (the fast corner), the bench times the model by the data (its SR is then the
  mean rate to the last lobe's peak, and V_L may be negative: the slew ends past v_T and
  the overshoot decays), so the model meets the transistors after the ring, not in it.
- Sampling distortion: near Nyquist the transistors distort more than the fitted static
  cubic says (docs/review.md, "Recorded runs", `make sfdr1024`).
- The next stage is not modelled: the testbench reads vout at ph2's fall.
