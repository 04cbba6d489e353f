* multiphase injection
.subckt inject_multi vdd vss ref inj_en mode c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p2 p3 p4 p5

* replica line on the ring's codes
* line1 to line9 stand for p2, p3, p4, p5, p1, p2, p3, p4 and p5, with the fine loads of those ring
* nodes, so the line takes the ring's stage delays on every band, fine code and corner and its
* even nodes rise as p3, p5, p2 and p4 fall. line1 is held high unless multiphase injection is
* armed, so the line is quiet in the default mode.
Xheader vdd vss vdd vline dco_header
Xstart vdd vss vline ref inj_en mode c5 c4 c3 c2 c1 c0 line1 multi_start
Xline2 vdd vss vline c5 c4 c3 c2 c1 c0 line1 line2 dco_stage
Xline3 vdd vss vline c5 c4 c3 c2 c1 c0 line2 line3 dco_stage
Xline4 vdd vss vline c5 c4 c3 c2 c1 c0 line3 line4 dco_stage
Xline5 vdd vss vline c5 c4 c3 c2 c1 c0 line4 line5 dco_stage
Xline6 vdd vss vline c5 c4 c3 c2 c1 c0 line5 line6 dco_stage
Xline7 vdd vss vline c5 c4 c3 c2 c1 c0 line6 line7 dco_stage
Xline8 vdd vss vline c5 c4 c3 c2 c1 c0 line7 line8 dco_stage
Xline9 vdd vss vline c5 c4 c3 c2 c1 c0 line8 line9 dco_stage
Xfine_first vdd vss f6 f5 f4 f3 f2 f1 f0 line1 line2 line3 line4 dco_fine
Xfine_second vdd vss f6 f5 f4 f3 f2 f1 f0 line6 line7 line8 line9 dco_fine

* later pulses, in the order of the ring's falls
Xpulse3 vdd vss line2 c5 c4 c3 c2 c1 c0 pulse3 multi_pulse
Xinj3 vdd vss pulse3 p3 multi_nmos
Xpulse5 vdd vss line4 c5 c4 c3 c2 c1 c0 pulse5 multi_pulse
Xinj5 vdd vss pulse5 p5 multi_nmos
Xpulse2 vdd vss line6 c5 c4 c3 c2 c1 c0 pulse2 multi_pulse
Xinj2 vdd vss pulse2 p2 multi_nmos
Xpulse4 vdd vss line8 c5 c4 c3 c2 c1 c0 pulse4 multi_pulse
Xinj4 vdd vss pulse4 p4 multi_nmos

* wire loads on the nets made here
Cw_vline vline vss {cwire*cap_scale}
Cw_line1 line1 vss {cwire*cap_scale}
Cw_line2 line2 vss {cwire*cap_scale}
Cw_line3 line3 vss {cwire*cap_scale}
Cw_line4 line4 vss {cwire*cap_scale}
Cw_line5 line5 vss {cwire*cap_scale}
Cw_line6 line6 vss {cwire*cap_scale}
Cw_line7 line7 vss {cwire*cap_scale}
Cw_line8 line8 vss {cwire*cap_scale}
Cw_line9 line9 vss {cwire*cap_scale}
Cw_pulse3 pulse3 vss {cwire*cap_scale}
Cw_pulse5 pulse5 vss {cwire*cap_scale}
Cw_pulse2 pulse2 vss {cwire*cap_scale}
Cw_pulse4 pulse4 vss {cwire*cap_scale}
.ends
