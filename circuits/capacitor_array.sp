* Capacitor array
.subckt capacitor_array top_a_p top_a_n top_b_p top_b_n cs_a_p cs_a_n cf_a_p cf_a_n cs_b_p cs_b_n cf_b_p cf_b_n vss

* Units are 3.1 x 3.1 um MIM (21 fF typical, 17.7 fF at cap low), so that Cs + Cf
* stays above 0.45 pF per side at cap low and kT/C noise stays inside its budget.
* Cs is 13 units and Cf 14, for G = 1 + 13/14 = 1.929. Each unit is its own instance,
* so that every unit draws its own mismatch. The MIM top plate (c0) faces the summing
* node, and the metal3 bottom plate (c1), which has the larger substrate capacitance,
* is driven from the switches.
* The drawn array's extraction supplies the wiring, so this netlist has no
* wire loads, and vss reaches only the dummies and shields of the layout.

* Bank a side p Cs
xcs_a_p_1 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_2 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_3 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_4 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_5 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_6 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_7 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_8 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_9 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_10 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_11 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_12 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_p_13 top_a_p cs_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Bank a side p Cf
xcf_a_p_1 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_2 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_3 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_4 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_5 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_6 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_7 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_8 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_9 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_10 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_11 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_12 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_13 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_p_14 top_a_p cf_a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Bank a side n Cs
xcs_a_n_1 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_2 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_3 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_4 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_5 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_6 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_7 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_8 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_9 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_10 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_11 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_12 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_a_n_13 top_a_n cs_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Bank a side n Cf
xcf_a_n_1 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_2 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_3 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_4 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_5 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_6 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_7 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_8 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_9 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_10 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_11 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_12 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_13 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_a_n_14 top_a_n cf_a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Bank b side p Cs
xcs_b_p_1 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_2 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_3 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_4 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_5 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_6 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_7 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_8 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_9 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_10 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_11 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_12 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_p_13 top_b_p cs_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Bank b side p Cf
xcf_b_p_1 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_2 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_3 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_4 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_5 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_6 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_7 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_8 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_9 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_10 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_11 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_12 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_13 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_p_14 top_b_p cf_b_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Bank b side n Cs
xcs_b_n_1 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_2 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_3 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_4 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_5 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_6 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_7 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_8 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_9 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_10 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_11 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_12 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_b_n_13 top_b_n cs_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Bank b side n Cf
xcf_b_n_1 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_2 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_3 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_4 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_5 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_6 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_7 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_8 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_9 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_10 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_11 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_12 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_13 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcf_b_n_14 top_b_n cf_b_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

.ends capacitor_array
