* mim_array: two MIM units in parallel, drawn by test_rings.py with dummy units round them
* w, l in um

.subckt mim_array t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends mim_array
