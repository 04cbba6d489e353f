* Clock-tree stub

* vdd here is the tree's own supply, so the buffers' internal power is kept apart from the IP's
.subckt stub vdd vss in

* ladder of 150 ohm and 30 fF in three sections
R1 in n1 {50*res_scale}
C1 n1 vss {10f*cap_scale}
R2 n1 n2 {50*res_scale}
C2 n2 vss {10f*cap_scale}
R3 n2 far {50*res_scale}
C3 far vss {10f*cap_scale}

* tree buffers at the far end
X1 vss vdd far y1 BUFx4_ASAP7_75t_R
X2 vss vdd far y2 BUFx4_ASAP7_75t_R
X3 vss vdd far y3 BUFx4_ASAP7_75t_R
X4 vss vdd far y4 BUFx4_ASAP7_75t_R
X5 vss vdd far y5 BUFx4_ASAP7_75t_R
X6 vss vdd far y6 BUFx4_ASAP7_75t_R
X7 vss vdd far y7 BUFx4_ASAP7_75t_R
X8 vss vdd far y8 BUFx4_ASAP7_75t_R

* buffer output loads
Cl_y1 y1 vss {1f*cap_scale}
Cl_y2 y2 vss {1f*cap_scale}
Cl_y3 y3 vss {1f*cap_scale}
Cl_y4 y4 vss {1f*cap_scale}
Cl_y5 y5 vss {1f*cap_scale}
Cl_y6 y6 vss {1f*cap_scale}
Cl_y7 y7 vss {1f*cap_scale}
Cl_y8 y8 vss {1f*cap_scale}
Cw_y1 y1 vss {cwire*cap_scale}
Cw_y2 y2 vss {cwire*cap_scale}
Cw_y3 y3 vss {cwire*cap_scale}
Cw_y4 y4 vss {cwire*cap_scale}
Cw_y5 y5 vss {cwire*cap_scale}
Cw_y6 y6 vss {cwire*cap_scale}
Cw_y7 y7 vss {cwire*cap_scale}
Cw_y8 y8 vss {cwire*cap_scale}
.ends stub
