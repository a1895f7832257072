* ref_op: the first operating point of every whole-stage bench (control-language block), the
* one that only reads the references (vcm_in, vocm, vbcm) for the transient's start
* (benches/gen_stim.py, "First period"); meas/restart.py puts the same lines in the decks
* that the `command` benches write. It is solved with 1e10 ohm from every node (rshunt) and
* the option set back to the decks' 1e12 for what follows: with the switched-capacitor
* nodes (top plates, CMFB node, the replica's plates) held by 1e12 ohm alone, one mismatch
* draw of the offset bench (tt sample 20) found no operating point at all (docs/notes.md,
* "A mismatch draw whose first operating point did not solve"). 1e10 ohm moves vcm_in, the
* stiffest-to-move of the three through its high-impedance divider, by about 1e-5 of its
* value; the warm-up takes the stage from there as before.
option rshunt=1e10
op
option rshunt=1e12
