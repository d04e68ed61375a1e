.subckt caps3 xp xn bap bbp bfp ban bbn bfn
* UNIT 25 FF, 3.39 UM SQUARE
* Top plates (c0) on the summing nodes, so the larger bottom-plate parasitic sits on driven nodes.
* Cs is two single units, Cf two units in parallel, so Cs/Cf matches unit for unit.
xcsap xp bap sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcsbp xp bbp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcf1p xp bfp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcf2p xp bfp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

xcsan xn ban sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcsbn xn bbn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcf1n xn bfn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcf2n xn bfn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
.ends caps3
