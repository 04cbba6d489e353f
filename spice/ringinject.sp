* ringinject core

* The logic side of every port that reaches ctrl is a kit cell: HB1xp67 buffers stand for ctrl's
* output drivers and input cells, so each block sees its real driver and load.
.subckt ringinject vdd vss ref
+ cl5 cl4 cl3 cl2 cl1 cl0 fl6 fl5 fl4 fl3 fl2 fl1 fl0 nl4 nl3 nl2 nl1 nl0
+ cal16l cel injl injml drstl dl5 dl4 dl3 dl2 dl1 dl0 ul2 ul1 ul0
+ tl7 tl6 tl5 tl4 tl3 tl2 tl1 tl0 ql3 ql2 ql1 ql0 cntl clk_out

* codes and controls from ctrl
Xbuf_c5 vss vdd cl5 c5 HB1xp67_ASAP7_75t_R
Xbuf_c4 vss vdd cl4 c4 HB1xp67_ASAP7_75t_R
Xbuf_c3 vss vdd cl3 c3 HB1xp67_ASAP7_75t_R
Xbuf_c2 vss vdd cl2 c2 HB1xp67_ASAP7_75t_R
Xbuf_c1 vss vdd cl1 c1 HB1xp67_ASAP7_75t_R
Xbuf_c0 vss vdd cl0 c0 HB1xp67_ASAP7_75t_R
Xbuf_f6 vss vdd fl6 f6 HB1xp67_ASAP7_75t_R
Xbuf_f5 vss vdd fl5 f5 HB1xp67_ASAP7_75t_R
Xbuf_f4 vss vdd fl4 f4 HB1xp67_ASAP7_75t_R
Xbuf_f3 vss vdd fl3 f3 HB1xp67_ASAP7_75t_R
Xbuf_f2 vss vdd fl2 f2 HB1xp67_ASAP7_75t_R
Xbuf_f1 vss vdd fl1 f1 HB1xp67_ASAP7_75t_R
Xbuf_f0 vss vdd fl0 f0 HB1xp67_ASAP7_75t_R
Xbuf_n4 vss vdd nl4 n4 HB1xp67_ASAP7_75t_R
Xbuf_n3 vss vdd nl3 n3 HB1xp67_ASAP7_75t_R
Xbuf_n2 vss vdd nl2 n2 HB1xp67_ASAP7_75t_R
Xbuf_n1 vss vdd nl1 n1 HB1xp67_ASAP7_75t_R
Xbuf_n0 vss vdd nl0 n0 HB1xp67_ASAP7_75t_R
Xbuf_cal16 vss vdd cal16l cal16 HB1xp67_ASAP7_75t_R
Xbuf_ce vss vdd cel ce HB1xp67_ASAP7_75t_R
Xbuf_inj vss vdd injl inj_en HB1xp67_ASAP7_75t_R
Xbuf_mode vss vdd injml inj_mode HB1xp67_ASAP7_75t_R
Xbuf_drst vss vdd drstl div_rst HB1xp67_ASAP7_75t_R
Xbuf_d5 vss vdd dl5 d5 HB1xp67_ASAP7_75t_R
Xbuf_d4 vss vdd dl4 d4 HB1xp67_ASAP7_75t_R
Xbuf_d3 vss vdd dl3 d3 HB1xp67_ASAP7_75t_R
Xbuf_d2 vss vdd dl2 d2 HB1xp67_ASAP7_75t_R
Xbuf_d1 vss vdd dl1 d1 HB1xp67_ASAP7_75t_R
Xbuf_d0 vss vdd dl0 d0 HB1xp67_ASAP7_75t_R
Xbuf_u2 vss vdd ul2 u2 HB1xp67_ASAP7_75t_R
Xbuf_u1 vss vdd ul1 u1 HB1xp67_ASAP7_75t_R
Xbuf_u0 vss vdd ul0 u0 HB1xp67_ASAP7_75t_R

* results to ctrl
Xbuf_t7 vss vdd t7 tl7 HB1xp67_ASAP7_75t_R
Xbuf_t6 vss vdd t6 tl6 HB1xp67_ASAP7_75t_R
Xbuf_t5 vss vdd t5 tl5 HB1xp67_ASAP7_75t_R
Xbuf_t4 vss vdd t4 tl4 HB1xp67_ASAP7_75t_R
Xbuf_t3 vss vdd t3 tl3 HB1xp67_ASAP7_75t_R
Xbuf_t2 vss vdd t2 tl2 HB1xp67_ASAP7_75t_R
Xbuf_t1 vss vdd t1 tl1 HB1xp67_ASAP7_75t_R
Xbuf_t0 vss vdd t0 tl0 HB1xp67_ASAP7_75t_R
Xbuf_q3 vss vdd q3 ql3 HB1xp67_ASAP7_75t_R
Xbuf_q2 vss vdd q2 ql2 HB1xp67_ASAP7_75t_R
Xbuf_q1 vss vdd q1 ql1 HB1xp67_ASAP7_75t_R
Xbuf_q0 vss vdd q0 ql0 HB1xp67_ASAP7_75t_R
Xbuf_cnt vss vdd win cntl HB1xp67_ASAP7_75t_R

* oscillator, always enabled
Xtie vss vdd en TIEHIx1_ASAP7_75t_R
Xdco vdd vss en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 p4 p5 dco

* injection
Xpulse vdd vss ref inj_en c5 c4 c3 c2 c1 c0 pulse pulse_copy pulse_gen
Xinj vdd vss pulse p1 inj_nmos
Xmulti vdd vss ref inj_en inj_mode c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p2 p3 p4 p5 inject_multi

* timing error
Xtdc vdd vss pulse_copy p5 win c5 c4 c3 c2 c1 c0 d5 d4 d3 d2 d1 d0 u2 u1 u0 t7 t6 t5 t4 t3 t2 t1 t0
+ tdc

* divider, its reset release and the window
Xdivider vdd vss p4 ce n4 n3 n2 n1 n0 rst cal16 dout q3 q2 q1 q0 divider
Xretime vdd vss dout p2 pulse_copy div_rst win rst retime

* output
Xout vdd vss p3 clk_out outbuf

* wire loads on the nets made here
Cw_f6 f6 vss {cwire*cap_scale}
Cw_f5 f5 vss {cwire*cap_scale}
Cw_f4 f4 vss {cwire*cap_scale}
Cw_f3 f3 vss {cwire*cap_scale}
Cw_f2 f2 vss {cwire*cap_scale}
Cw_f1 f1 vss {cwire*cap_scale}
Cw_f0 f0 vss {cwire*cap_scale}
Cw_n4 n4 vss {cwire*cap_scale}
Cw_n3 n3 vss {cwire*cap_scale}
Cw_n2 n2 vss {cwire*cap_scale}
Cw_n1 n1 vss {cwire*cap_scale}
Cw_n0 n0 vss {cwire*cap_scale}
Cw_cal16 cal16 vss {cwire*cap_scale}
Cw_ce ce vss {cwire*cap_scale}
Cw_inj_en inj_en vss {cwire*cap_scale}
Cw_inj_mode inj_mode vss {cwire*cap_scale}
Cw_div_rst div_rst vss {cwire*cap_scale}
Cw_d5 d5 vss {cwire*cap_scale}
Cw_d4 d4 vss {cwire*cap_scale}
Cw_d3 d3 vss {cwire*cap_scale}
Cw_d2 d2 vss {cwire*cap_scale}
Cw_d1 d1 vss {cwire*cap_scale}
Cw_d0 d0 vss {cwire*cap_scale}
Cw_u2 u2 vss {cwire*cap_scale}
Cw_u1 u1 vss {cwire*cap_scale}
Cw_u0 u0 vss {cwire*cap_scale}
Cw_en en vss {cwire*cap_scale}
Cw_pulse pulse vss {cwire*cap_scale}
Cw_pulse_copy pulse_copy vss {cwire*cap_scale}
Cw_t7 t7 vss {cwire*cap_scale}
Cw_t6 t6 vss {cwire*cap_scale}
Cw_t5 t5 vss {cwire*cap_scale}
Cw_t4 t4 vss {cwire*cap_scale}
Cw_t3 t3 vss {cwire*cap_scale}
Cw_t2 t2 vss {cwire*cap_scale}
Cw_t1 t1 vss {cwire*cap_scale}
Cw_t0 t0 vss {cwire*cap_scale}
Cw_q3 q3 vss {cwire*cap_scale}
Cw_q2 q2 vss {cwire*cap_scale}
Cw_q1 q1 vss {cwire*cap_scale}
Cw_q0 q0 vss {cwire*cap_scale}
Cw_dout dout vss {cwire*cap_scale}
Cw_rst rst vss {cwire*cap_scale}
Cw_win win vss {cwire*cap_scale}
Cw_clk_out clk_out vss {cwire*cap_scale}
.ends
