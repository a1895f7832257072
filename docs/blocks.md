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

## Bias voltages: defined by unit fingers
Each bias voltage is the gate voltage of a reference device in `bias_casc` that is one unit
finger (W per finger and L) of the devices it biases, at the same current a finger, so that
a current ratio is a finger count at every corner: a reference of another finger width
carries another current per um across the corners (narrow-width effects: 0.92 to 0.98 of
the reference's current per um was seen with 2 um and 4.2 um reference fingers against
10 to 12.5 um core fingers). A device that takes a bias is a whole number of these fingers.

| port | devices it drives | unit finger: type, W x L, current | reference's drain |
|---|---|---|---|
| `vbtail` | PMOS tail source of the input pair (50 fingers) | P1: sg13_hv_pmos 8u x 1.5u, 10 uA | V_SD 0.45 V (cascoded on vbtc) |
| `vbtc` | PMOS tail cascode (50 fingers) | PC: sg13_hv_pmos 5u x 0.5u, 10 uA | holds the tail source at V_SD = 0.45 V |
| `vbp` | PMOS sources above the P cascodes (30 fingers a side) | P3: sg13_hv_pmos 8u x 3u, 10 uA | V_SD about 0.6 V |
| `vbbn` | PMOS tail of `boost_n` (10 fingers) and its followers' sources (2 fingers each) | P1 | V_SD about 0.5 V |
| `vbn` | NMOS sinks, fixed part (25 fingers a side) | N3: sg13_hv_nmos 2u x 3u, 10 uA | V_DS about 0.7 V (fn) |
| `vbbp` | NMOS tail (6 fingers) and level-shift sinks (2 each) of `boost_p` | N1: sg13_hv_nmos 2u x 1.5u, 10 uA | V_DS about 0.5 V |
| `vbcm` | the CMFB's refresh reference: the nominal `cmfb` voltage, on the CMFB sinks (30 fingers a side) | N1, through a replica of one half of `ota_fc` (below) | |

The references are fed from the constant-gm cell (20 uA at tt, rppd) through unit copies of
its own mirror fingers; currents a finger move with it over the corners.

`vbcm` is made by a replica of one half of `ota_fc` at 1/5 scale, of the same unit fingers
and on the same gate voltages: 5 tail fingers on vbtail (with 5 cascode fingers on vbtc)
and 6 source fingers on vbp feed a copy of the fold node (its N cascode copy, 2 fingers,
has the core cascode's finger and density, its gate at a copy of boost_n's output CM), from
which 5 N3 fingers on vbn and a diode of 6 N1 fingers take the current; the diode's gate is
vbcm. So vbcm is the gate voltage at which the core's 30 CMFB fingers a side balance the
fold node, whatever the references and their feeds do; the output CM is then off vocm only
by the replica's mismatch with the core. The replica draws 160 uA: 110 uA in its two feeds
(tail copy 50, source copy 60) and 50 uA in the vgr copy. 1/5 scale (110 uA in the feeds)
against 3/5 (330 uA) is a power choice (docs/notes.md, "Spending the power margin"): its
own mismatch is larger, and leads the output CM's spread (sigma 1.81 mV over the offset
bench's 30 draws at tt; cm_offset_sigma, cm_offset; docs/notes.md, "The output CM at three
sigma").

`ibmon`, the monitor copy of I_ref, is a port for the `startup` bench; the stage ties it to
vss, so that it carries no current.

## Currents at tt
Input tail 500 uA; each NMOS sink side 550 uA (250 uA on `vbn`, about 300 uA on `cmfb`: a 55%
CMFB share); each PMOS source 300 uA (the cascode branch, 0.6 of the tail); boost_n 145 uA
(its tail 100 uA and two 20 uA level-shift followers; the boost bench's n_supply_ua at tt), boost_p 100 uA; bias with the
replica (160 uA: 110 uA in its two feeds, 50 uA in the vgr copy) and the references (branch sums of docs/notes.md, "Where the power
stands"; the stage's whole supply current is the `sh` bench's power_mw over vdd).

## CMFB
`cmfb` drives the gates of the CMFB part of the NMOS sinks. A rise of `cmfb` pulls both
outputs down. `cmfb_sc` has sense caps Cc = 0.2 pF from each output to `cmfb` and refresh
caps Cr (at least 0.35 Cc; 0.35 pF a side as built, 1.75 Cc: cir/cmfb_sc.sp) charged to (vocm - vbcm) in ph1 and put
across the outputs and `cmfb` in ph2. In steady state `cmfb` - vbcm = out_cm - vocm
exactly, so the output CM is off vocm by the difference between the `cmfb` voltage that
balances the core's currents and vbcm; vbcm comes from the replica above, so that this
difference is the replica's mismatch alone (docs/notes.md, "Output CM 15 to 60 mV off
vocm").

## Sampler
`sampler` holds Cs = 1 pF a side (cap_cmim), S1 (input to Cs bottom plate, ph1 delayed:
opens 0.5 to 1 ns after S2), S2 (top plate to vcm_in, ph1), S3 (Cs bottom plate to the
output of its side, ph2, opening 0.5 to 1 ns after ph2 falls), S4 (outp to outn, ph1). Its
ports `xp`, `xn` are the top plates.

## Next stage (bench replica)
The bench's replica (benches/inc/nextstage.sp), not a block. Each output drives 2 pF
cap_cmim through S5, an NMOS closed in ph2 whose gate is bootstrapped as S1's, with a
charge-compensation NMOS on that plate; the sample is taken on the capacitor's other
(bottom) plate by an NMOS switch to vss that opens at ph2's fall, before S5 and S3 open.
With a CMOS S5 the capture missed its 1 LSB at slow_cold (`sh` at slow_cold, schematic,
read in the charge form: 1.21 LSB; docs/notes.md, "The next stage's capture carried a gain
error at slow_cold").
