* dco
.subckt dco vdd vss en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 p4 p5

* header
Xheader vdd vss en vring dco_header

* ring, stage i drives the next node
Xstage1 vdd vss vring c5 c4 c3 c2 c1 c0 p1 p2 dco_stage
Xstage2 vdd vss vring c5 c4 c3 c2 c1 c0 p2 p3 dco_stage
Xstage3 vdd vss vring c5 c4 c3 c2 c1 c0 p3 p4 dco_stage
Xstage4 vdd vss vring c5 c4 c3 c2 c1 c0 p4 p5 dco_stage
Xstage5 vdd vss vring c5 c4 c3 c2 c1 c0 p5 p1 dco_stage

* fine bank
Xfine vdd vss f6 f5 f4 f3 f2 f1 f0 p2 p3 p4 p5 dco_fine

* wire loads
Cw_vring vring vss {cwire*cap_scale}
Cw_p1 p1 vss {cwire*cap_scale}
Cw_p2 p2 vss {cwire*cap_scale}
Cw_p3 p3 vss {cwire*cap_scale}
Cw_p4 p4 vss {cwire*cap_scale}
Cw_p5 p5 vss {cwire*cap_scale}
Cw_c5 c5 vss {cwire*cap_scale}
Cw_c4 c4 vss {cwire*cap_scale}
Cw_c3 c3 vss {cwire*cap_scale}
Cw_c2 c2 vss {cwire*cap_scale}
Cw_c1 c1 vss {cwire*cap_scale}
Cw_c0 c0 vss {cwire*cap_scale}
.ends
