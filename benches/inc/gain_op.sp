* gain_op: the gain bench's operating point with its trims (control-language block;
* netlist part benches/inc/gain_fixture.sp; docs/benches.md, "gain").
* The deck first sets vfxp, vfxn, vfcm to its seed values and vdref, vcmref to the output
* levels it wants. This block solves the operating point with the trims on (k = v(ktrim) =
* 0.1), the point that the AC analysis (benches/inc/gain_ac.sp) linearises, and prints, kept
* as a string variable for the AC block's sentinel:
*   gain_level_mv  |v(outp, outn) - v(dref)| in mV: whether the output sits at the level the
*                  deck asked for (at most 10 mV; the xn trim's loop gain, 0.1 A, is 1e3 and
*                  more, so a level the stage reaches is met within a few tenths of a mV).
alter @vktrim[dc] = 0.1
op
let gfx_lev = 1e3 * abs(v(outp) - v(outn) - v(dref))
set gain_level_mv = "$&gfx_lev"
echo "level_diff_mv = $gain_level_mv"
