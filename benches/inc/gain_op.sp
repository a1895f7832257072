* gain_op: the gain bench's operating point with its trims frozen (control-language block;
* netlist part benches/inc/gain_fixture.sp; docs/benches.md, "gain").
* The deck first sets vfxp, vfxn, vfcm to its seed values and vdref, vcmref to the output
* levels it wants. This block
*   1. solves the operating point with the trims on (k = v(ktrim) = 0.1);
*   2. copies the trimmed fixture nodes v(fxn), v(fcm) into the plain sources vfxn, vfcm at
*      full precision (alter with a vector: a value written through $& keeps 6 digits) and
*      sets k = 0: from here on the fixtures are plain DC sources;
*   3. solves the operating point again. That is the point the AC analysis
*      (benches/inc/gain_ac.sp) linearises; the current plot is its plot on return.
* Printed, and kept as string variables for the AC block's sentinel:
*   gain_frz_mv    the larger of |outp| and |outn| moved between the trimmed and the frozen
*                  operating point, in mV (at most 10 mV, as the bench's other checks of
*                  an operating point: the two points differ only by the Newton
*                  solution's own tolerance, a few tenths of a mV at reltol 1e-4 where the
*                  output's gain from xn is 1e4 and more);
*   gain_level_mv  |v(outp, outn) - v(dref)| at the frozen point, in mV: whether the output
*                  sits at the level the deck asked for (at most 10 mV; the xn trim's loop
*                  gain, 0.1 A, is 1e3 and more, so a level the stage reaches is met within a
*                  few tenths of a mV from the transient's seed).
alter @vktrim[dc] = 0.1
op
let gfx_o1 = v(outp)
let gfx_o2 = v(outn)
set gfx_o1s = "$&gfx_o1"
set gfx_o2s = "$&gfx_o2"
let gfx_xn = v(fxn)
let gfx_cm = v(fcm)
alter @vfxn[dc] = gfx_xn
alter @vfcm[dc] = gfx_cm
alter @vktrim[dc] = 0
op
let gfx_frz = abs(v(outp) - $gfx_o1s)
let gfx_d = abs(v(outn) - $gfx_o2s)
if gfx_d gt gfx_frz
  let gfx_frz = gfx_d
end
let gfx_frz = gfx_frz * 1e3
set gain_frz_mv = "$&gfx_frz"
echo "frozen_op_diff_mv = $gain_frz_mv"
let gfx_lev = 1e3 * abs(v(outp) - v(outn) - v(dref))
set gain_level_mv = "$&gfx_lev"
echo "level_diff_mv = $gain_level_mv"
