* libring-inject loop model
.include $header

.control
pre_osdi $osdi
.endc

* fitted numbers
.model ring oscillator (vdd=$vdd frozen=$frozen phase0=$phase0
+ t00=$t00 t10=$t10 t20=$t20 t01=$t01 t11=$t11 t02=$t02
+ slope=$slope knee=$knee centre=$centre cut=$cut cut_width=$cut_width
+ pulse_area=$pulse_area sample_area=$sample_area)
.model tdc_reading tdc_model (vdd=$vdd boundary=$boundary dither_step=$dither_step
+ trim_step=$trim_step lead=$lead
+ $taps)

* reference, injection pulse and TDC start window
Vref ref 0 PULSE(0 $vdd $ref_start $ref_edge $ref_edge $ref_high $period)
Vpulse pulse 0 PULSE(0 $vdd $pulse_start $pulse_edge $pulse_edge $pulse_top $period)
Vsample sample 0 PULSE(0 $vdd $sample_start $sample_edge $sample_edge $sample_top $period)

* stimulus, applied to the ring: its period (detune) and the delay of its edges
Vdetune detune 0 PWL($detune_wave)
$delay_source

* ring and TDC
Nring c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 pulse sample inj_en detune delay phi freq p1 p4_half
+ ring
Ntdc phi freq sample win u2 u1 u0 d5 d4 d3 d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 t0 e_pulse tdc_reading

* logic with the divider, window and count path
.model to_logic adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high=$vdd out_undef=$half t_rise=$code_edge
+ t_fall=$code_edge input_load=1e-15
.model logic d_cosim simulation="ivlng" sim_args=["$vvp"] delay=1p
Ato_logic [ref p4_half t7 t6 t5 t4 t3 t2 t1 t0]
+ [d_ref d_p4_half d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] to_logic
Alogic [d_ref d_p4_half d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_d5 d_d4 d_d3 d_d2 d_d1
+ d_d0 d_u2 d_u1 d_u0 d_inj_en d_win d_locked] logic
Afrom_logic [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_d5 d_d4 d_d3
+ d_d2 d_d1 d_d0 d_u2 d_u1 d_u0 d_inj_en d_win d_locked]
+ [c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 d5 d4 d3 d2 d1 d0 u2 u1 u0 inj_en win locked] from_logic

.options method=trap
.control
$echo
$halt
tran $step $stop 0 $step
write model.raw v(phi) v(e_pulse)
.endc
.end
