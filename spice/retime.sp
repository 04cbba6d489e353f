* retime: divider reset release and window

.subckt retime vdd vss dout p2 pulse_copy div_rst win rst

* reset released on the injected edge
Xrelease vdd vss div_rst pulse_copy rst retime_ff

* window sampled on p2 falling edges
Xp2_invert vdd vss p2 p2b div_inv
Xwindow vdd vss dout p2b win retime_ff

Cw_p2b p2b vss {cwire*cap_scale}
.ends
