.subckt split_array top bm4 bm3 bm2 bm1 bm0 bmt bn4 bn3 bn2 bn1 bn0 vss

* Every unit is its own 4 x 4 um device so that each draws its own mismatch. The MIM top
* plate (c0) is on top and the metal 3 bottom plate (c1) on the driven net.

* MSB SUBARRAY
xm4_0  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_1  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_2  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_3  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_4  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_5  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_6  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_7  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_8  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_9  top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_10 top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_11 top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_12 top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_13 top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_14 top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm4_15 top bm4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xm3_0  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm3_1  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm3_2  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm3_3  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm3_4  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm3_5  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm3_6  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm3_7  top bm3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xm2_0  top bm2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm2_1  top bm2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm2_2  top bm2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm2_3  top bm2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xm1_0  top bm1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm1_1  top bm1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xm0_0  top bm0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xmt_0  top bmt sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* MAIN SUBARRAY
xn4_0  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_1  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_2  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_3  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_4  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_5  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_6  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_7  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_8  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_9  top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_10 top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_11 top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_12 top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_13 top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_14 top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn4_15 top bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xn3_0  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn3_1  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn3_2  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn3_3  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn3_4  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn3_5  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn3_6  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn3_7  top bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xn2_0  top bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn2_1  top bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn2_2  top bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn2_3  top bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xn1_0  top bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xn1_1  top bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xn0_0  top bn0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* MAIN TERMINATION
* Omitted. The open sampling switch, the preamplifier input and the drawn top-plate wiring
* already put more than one unit on the top plate at every corner.

* DUMMY UNITS
* The drawn array has dummies with both plates on vss in the 36 ring sites around the
* 8 x 8 core and in the one core site left by the termination. They touch no simulated
* net, so they are not listed here.

.ends split_array
