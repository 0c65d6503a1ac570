* Residue stage core
.subckt residue_stage sump sumn outp outn top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n vcm vbn vbnc vbp vbpc cm1 cm1_b cm2 cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss

* Side p of the array feeds sump, which is the OTA's inverting input
xota sumn sump outp outn vcm vbn vbnc vbp vbpc cm1 cm1_b cm2 cm2_b cmfb_reset cmfb_reset_b pd pd_b vdda vss ota
xarray top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n vss capacitor_array
.ends residue_stage
