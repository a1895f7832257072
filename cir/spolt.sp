* spolt: the whole sample-and-hold stage (README.md "Block diagram").
* Wires the leaves; no device of its own but the estimated wire loads of the long nets,
* which go once the stage is drawn.
.include core.sp
.include cmfb_sc.sp
.include bias.sp
.include sampler.sp

.subckt spolt vdd vss inp inn outp outn ph1 ph2
* bias and references: vcm_in (top plates), vocm (output CM), cascode biases
* ibmon, bias_casc's monitor copy of I_ref, has no user in the stage: it is tied to vss,
* where its cascoded mirror (xmk5, xmkc5) has no drain-source voltage and carries no
* current (20 uA when its drain went to vdd); the `startup` benches keep their own copy
xbias vdd vss vbtail vbtc vbn vbp vbbn vbbp vbcm vcm_in vocm vss bias_casc
* flip-around network: Cs, S1..S4 and their drivers; xp/xn are the top plates
xsamp vdd vss inp inn xp xn outp outn vcm_in ph1 ph2 sampler
* main OTA with both boosters. Flip-around sign (docs/blocks.md): the p-side plate xp
* feeds the core's inn, so that Cs from xp to outp closes negative feedback
xcore vdd vss xn xp outp outn cmfb vbtail vbtc vbn vbp vbbn vbbp spolt_core
* switched-capacitor CMFB of the main output
xcmfb vdd vss outp outn cmfb vocm vbcm ph1 ph2 cmfb_sc
* estimated wire loads (docs/benches.md "Budgets": 0.2 pF wiring on each output; 20 fF on
* each top plate run from the sampler to the pair; 30 fF on cmfb to the sink gates)
xwop outp vss cparasitic c=200f
xwon outn vss cparasitic c=200f
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwcm cmfb vss cparasitic c=30f
.ends spolt
