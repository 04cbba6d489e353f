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

* Start the held plates in step with the ring's usual start (p2 and p4 high). A plate follows its
* stage's output through its capacitor, against its wire load and its switch's drain junction
* (about 30 aF a fin at vdd), and sits at vdd on average, so the plates of an output that starts
* high start above vdd. Another start settles in about 5 ns.
.ic v(xstage1.m0)={vdd*(1+0.3932)} v(xstage1.m1)={vdd*(1+0.4257)} v(xstage1.m2)={vdd*(1+0.4473)} v(xstage1.m3)={vdd*(1+0.4599)} v(xstage1.m4)={vdd*(1+0.4667)} v(xstage1.m5)={vdd*(1+0.4703)}
.ic v(xstage2.m0)={vdd*(1-0.3932)} v(xstage2.m1)={vdd*(1-0.4257)} v(xstage2.m2)={vdd*(1-0.4473)} v(xstage2.m3)={vdd*(1-0.4599)} v(xstage2.m4)={vdd*(1-0.4667)} v(xstage2.m5)={vdd*(1-0.4703)}
.ic v(xstage3.m0)={vdd*(1+0.3932)} v(xstage3.m1)={vdd*(1+0.4257)} v(xstage3.m2)={vdd*(1+0.4473)} v(xstage3.m3)={vdd*(1+0.4599)} v(xstage3.m4)={vdd*(1+0.4667)} v(xstage3.m5)={vdd*(1+0.4703)}
.ic v(xstage4.m0)={vdd*(1-0.3932)} v(xstage4.m1)={vdd*(1-0.4257)} v(xstage4.m2)={vdd*(1-0.4473)} v(xstage4.m3)={vdd*(1-0.4599)} v(xstage4.m4)={vdd*(1-0.4667)} v(xstage4.m5)={vdd*(1-0.4703)}
.ic v(xstage5.m0)={vdd*(1-0.3932)} v(xstage5.m1)={vdd*(1-0.4257)} v(xstage5.m2)={vdd*(1-0.4473)} v(xstage5.m3)={vdd*(1-0.4599)} v(xstage5.m4)={vdd*(1-0.4667)} v(xstage5.m5)={vdd*(1-0.4703)}
.ends
