* spolt_core: main OTA with its two differential-only boosters (the drawn unit).
* Each booster senses the cascode sources and drives the cascode gates with its inverting
* output: a rise of fn_p pulls gcn_p down, a fall of fp_p pulls gcp_p up (negative local
* feedback). The boosters have no CM loop: their output CM is their load's V_GS.
* Drawn by layout/core.py (make layout). The three blocks carry no estimated wire loads:
* the stage's benches simulate the drawn core's capacitance-only extraction, its fingers
* joined into multi-finger devices (make extract; the layout and extracted keys of
* spolt_core in signoff/spolt.toml); a bench that includes a block directly (boost) has
* only its devices.
.include ota_fc.sp
.include boost_n.sp
.include boost_p.sp
.subckt spolt_core vdd vss inp inn outp outn cmfb vbtail vbtc vbn vbp vbbn vbbp
xota vdd vss inp inn outp outn cmfb gcn_p gcn_n fn_p fn_n gcp_p gcp_n fp_p fp_n
+    vbtail vbtc vbn vbp ota_fc
xbn  vdd vss fn_p fn_n gcn_n gcn_p vbbn boost_n
xbp  vdd vss fp_p fp_n gcp_n gcp_p vbbp boost_p
.ends spolt_core
