* gain_fixture: the gain bench's charge fixtures (docs/benches.md, "gain"; D14), netlist part.
* Shared by benches/gain.sp and its known-answer test (tests/test_gain_fixture.py, an ideal
* amplifier of known gain and common-mode leak), so that the test runs the bench's own code.
* The deck provides the nodes xp, xn (the top plates, the OTA's inputs in hold), cmfb (the
* CMFB node), outp, outn, and the parameter vdd.
* One fixture per floating node: a source through 1 GH (6.3 Mohm at 1 mHz, against the
* 1.6e14 ohm of a 1 pF plate there). Two of them are trimmed from the outputs while the
* operating point is found, since the OTA's input and the CMFB node reach the outputs with
* gains of 1e4 and more: v(fxn) = v(fxn0) - k (v(outp, outn) - v(dref)) places the
* differential output at v(dref), v(fcm) = v(fcm0) + k (out_cm - v(cmref)) the output CM at
* v(cmref), with k = v(ktrim) = 0.1. The trims are B sources, linear in the AC analysis too,
* where they close loops through the outputs: the AC block (benches/inc/gain_ac.sp) therefore
* solves the gain from three drives rather than reading one ratio (design review, H1: the
* ratio under one differential drive read A / |1 + A_c/20|, A_c the input-CM-to-output-
* differential gain). Two first fixes that took the trims out of the AC failed at slow_cold
* (docs/notes.md, "The frozen trims of the gain bench"): a .op solved again with the trims
* frozen into plain sources lay up to 400 mV off, and trims read through a DC-only low-pass
* left operating points at +-1 V unsolved.
lfxp xp fxp 1G
vfxp fxp 0 dc {vdd/3} ac 0
lfxn xn fxn 1G
vfxn fxn0 0 dc {vdd/3} ac 0 180
vdref dref 0 dc 0
vktrim ktrim 0 dc 0.1
bfxn fxn fxn0 v = -v(ktrim) * (v(outp) - v(outn) - v(dref))
lfcm cmfb fcm 1G
vfcm fcm0 0 dc {vdd/3} ac 0
vcmref cmref 0 dc {vdd/2}
bfcm fcm fcm0 v = v(ktrim) * (0.5 * (v(outp) + v(outn)) - v(cmref))
