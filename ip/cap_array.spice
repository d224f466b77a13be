* ============================================================================
* cap_array.spice   Integrating capacitors C1 and C2 from MIM units
* ============================================================================

.subckt cap_array C1 C2 VSS

* C1, 16 units
* 4.50 pF a unit at the kit's 2.0 fF/um2, plate grown 0.15 um a side
xc1u0  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u1  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u2  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u3  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u4  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u5  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u6  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u7  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u8  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u9  C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u10 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u11 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u12 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u13 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u14 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc1u15 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28

* C2, 8 units
xc2u0  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc2u1  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc2u2  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc2u3  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc2u4  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc2u5  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc2u6  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28
xc2u7  C2 VSS sky130_fd_pr__cap_mim_m3_1 W=47.28 L=47.28

.ends cap_array
