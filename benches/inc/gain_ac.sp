* gain_ac: the gain bench's AC analysis at the frozen operating point (control-language
* block, after benches/inc/gain_op.sp; docs/benches.md, "gain").
* A purely differential drive: vfxp +0.5 and vfxn -0.5 (its AC phase 180) through the
* fixtures, with k = 0 (no trim in the loop), so the top plates carry the drive and no
* common mode. gain_db (a vector in the AC plot): |v(outp, outn)| / |v(xp, xn)| at 1 mHz in
* dB, the OTA's differential gain with its real hold-phase loading; the sentinel 0 when the
* frozen point moved the outputs by more than 10 mV or the output is more than 10 mV off its
* level (gain_frz_mv, gain_level_mv: benches/inc/gain_op.sp). The trims are set back on
* (k = 0.1) for the next operating point.
alter @vfxp[acmag] = 0.5
alter @vfxn[acmag] = 0.5
ac lin 1 1m 1m
let gain_db = db(mag(v(outp) - v(outn)) / mag(v(xp) - v(xn)))
if $gain_frz_mv gt 10
  echo "note: freezing the trims moved the outputs by more than 10 mV: the gain is the sentinel"
  let gain_db = 0
end
if $gain_level_mv gt 10
  echo "note: the output is more than 10 mV from the level asked (v(dref)): the gain is the sentinel"
  let gain_db = 0
end
alter @vfxp[acmag] = 0
alter @vfxn[acmag] = 0
alter @vktrim[dc] = 0.1
