* cap_c1 capacitor
.subckt cap_c1 top bottom
* six units fewer than C2: three make room for the sensor's 1 pF and the conveyors' 0.2 pF on
* in, and the other three centre Q in its range over the mismatch samples
XU1 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU2 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU3 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU4 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU5 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU6 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU7 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU8 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU9 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU10 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU11 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU12 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU13 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU14 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU15 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU16 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU17 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU18 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU19 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU20 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU21 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XU22 top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends
