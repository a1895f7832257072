* gain_op: the gain bench's operating point with its trims (control-language block;
* netlist part benches/inc/gain_fixture.sp; docs/benches.md, "gain").
* The deck first sets vfxp, vfxn, vfcm to its seed values and vdref, vcmref to the output
* levels it wants. This block solves the operating point with the trims on (k = v(ktrim) =
* 0.1), the point that the AC analysis (benches/inc/gain_ac.sp) linearises, and prints, kept
* as a string variable for the AC block's sentinel:
*   gain_level_mv  |v(outp, outn) - v(dref)| in mV: whether the output sits at the level the
*                  deck asked for (at most 10 mV; the xn trim's loop gain, 0.1 A, is 1e3 and
*                  more, so a level the stage reaches is met within a few tenths of a mV);
*                  1e9 when the .op failed.
* A failed analysis must not let v() read the previous one's vectors. An .op that leaves no
* new plot, or whose level is not a number, sets the level's miss to 1e9 mV here (the
* sentinel follows in the AC block). An .op that fails in ngspice's usual way makes a new
* plot with no vectors: the level then prints empty, and the AC analyses that follow fail
* and make no plot, which benches/inc/gain_ac.sp turns into the sentinel (the test's case).
alter @vktrim[dc] = 0.1
set gop_p0 = "$curplot"
op
set gop_p1 = "$curplot"
strcmp gop_same $gop_p0 $gop_p1
let gfx_lev = 1e3 * abs(v(outp) - v(outn) - v(dref))
let gop_num = gfx_lev lt 1e30
if $gop_same = 0
  echo "note: the operating point was not solved: the gain is the sentinel"
  let gfx_lev = 1e9
end
if gop_num = 0
  echo "note: the output level is not a number: the gain is the sentinel"
  let gfx_lev = 1e9
end
set gain_level_mv = "$&gfx_lev"
echo "level_diff_mv = $gain_level_mv"
