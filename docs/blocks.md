# Spolt: block interfaces

The contract between the blocks of `cir/`, so that each can be designed and checked
alone. Figures are at tt, 3.3 V, 27 C unless a corner is named. The plan behind them is
the architecture ("Spolt: architecture and budgets", sections "Blocks and ports" and
"Budgets").

## Supply and signals
- `vdd` 3.0 to 3.6 V, `vss` 0 V. Every block takes both.
- Output common mode `vocm` = vdd/2; OTA input (top-plate) reference `vcm_in` = vdd/3
  (1.1 V at 3.3 V). Both come from `bias_casc` (rhigh dividers, cap_cmim decoupling).
- Phases `ph1` (sample, 1 to 48 ns) and `ph2` (hold, 51 to 98 ns) of a 100 ns period, at
  vdd levels, from the bench through 100 ohm with 0.2 ns edges. Blocks buffer them with
  their own inverters before any switch gate.

## Sign convention of the core
`spolt_core` (and `ota_fc`) amplify with v(outp) - v(outn) = +A (v(inp) - v(inn)). In the
flip-around hold, Cs of the p side joins top plate `xp` to `outp`, so `xp` drives the core's
`inn` and `xn` drives `inp` (negative feedback).

## Bias voltages: defined by reference devices
Each bias voltage is the gate voltage of a reference device at a stated current density,
so the core and the bias block can be sized apart. A device that takes a bias copies the
reference's L and density (it may have any width or finger count).

| port | device it drives | reference: type, L, density | where the reference's drain sits |
|---|---|---|---|
| `vbtail` | PMOS tail source of the input pair | sg13_hv_pmos, L = 1.5 um, 1.2 uA/um | V_SD 0.45 V (cascoded) |
| `vbtc` | PMOS cascode of the tail | sg13_hv_pmos, L = 0.5 um, 3 uA/um | holds the tail source at V_SD = 0.45 V |
| `vbp` | PMOS sources above the P cascodes | sg13_hv_pmos, L = 1.5 um, 1.2 uA/um | V_SD 0.5 V |
| `vbbn` | PMOS tail of `boost_n` | sg13_hv_pmos, L = 1.5 um, 1.2 uA/um | V_SD 0.5 V or more |
| `vbn` | NMOS sinks (fixed part) | sg13_hv_nmos, L = 1.5 um, 5 uA/um | V_DS 0.5 V |
| `vbbp` | NMOS tail and level-shift followers of `boost_p` | sg13_hv_nmos, L = 1.5 um, 5 uA/um | V_DS 0.5 V or more |
| `vbcm` | the CMFB's refresh reference: the nominal `cmfb` voltage | sg13_hv_nmos, L = 1.5 um, 5 uA/um | V_DS 0.5 V |

The reference current follows the constant-gm cell (20 uA at tt, rppd); densities move with
it over corners.

## Currents at tt (budget)
Input tail 450 uA; each NMOS sink 495 uA (about 345 uA on `vbn`, 150 uA on `cmfb`); each
PMOS source 270 uA; each booster at most 100 uA; bias at most 150 uA with references.

## CMFB
`cmfb` drives the gates of the CMFB part of the NMOS sinks. A rise of `cmfb` pulls both
outputs down. `cmfb_sc` has sense caps Cc = 0.2 pF from each output to `cmfb` and refresh
caps Cr (at least 0.35 Cc; 0.3 pF a side as built) charged to (vocm - vbcm) in ph1 and put
across the outputs and `cmfb` in ph2. In steady state `cmfb` - vbcm = out_cm - vocm
exactly, so the output CM is off vocm by the difference between the `cmfb` voltage that
balances the core's currents and vbcm (docs/notes.md, "Output CM 15 to 60 mV off vocm").

## Sampler
`sampler` holds Cs = 1 pF a side (cap_cmim), S1 (input to Cs bottom plate, ph1 delayed:
opens 0.5 to 1 ns after S2), S2 (top plate to vcm_in, ph1), S3 (Cs bottom plate to the
output of its side, ph2, opening 0.5 to 1 ns after ph2 falls), S4 (outp to outn, ph1). Its
ports `xp`, `xn` are the top plates.

## Next stage (bench replica)
Each output drives 2 pF cap_cmim through a CMOS switch S5 closed in ph2; the bench's
replica, not a block.
