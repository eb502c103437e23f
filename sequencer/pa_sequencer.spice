* Power sequencer

.subckt pa_sequencer clk vddnom_sense vddh_sense en_vddnom en_vddh bias_en rf_env s3 s2 s1 s0
+ params: pg_vddnom=2.97 pg_vddh=3.28 off_vddnom=0.33 off_vddh=0.41 logic_v=3.3 rf_ramp_s=52.46n

* read the rails and the envelope
areset [0] [dreset] logic_in
apgnom [vddnom_sense] [pg_vddnom] pg_nom_level
apgh [vddh_sense] [pg_vddh] pg_h_level
aonnom [vddnom_sense] [on_vddnom] off_nom_level
aonh [vddh_sense] [on_vddh] off_h_level
aenvfull [rf_env] [env_full] env_full_level
aenvon [rf_env] [env_on] env_on_level
.model logic_in adc_bridge(in_low={logic_v/2} in_high={logic_v/2})
.model pg_nom_level adc_bridge(in_low={pg_vddnom} in_high={pg_vddnom})
.model pg_h_level adc_bridge(in_low={pg_vddh} in_high={pg_vddh})
.model off_nom_level adc_bridge(in_low={off_vddnom} in_high={off_vddnom})
.model off_h_level adc_bridge(in_low={off_vddh} in_high={off_vddh})
.model env_full_level adc_bridge(in_low=0.999 in_high=0.999)
.model env_on_level adc_bridge(in_low=0.001 in_high=0.001)

* step the states on the bench's digital clock
afsm [pg_vddnom pg_vddh on_vddnom on_vddh env_full env_on count_done] clk dreset
+ [den_vddnom den_vddh dbias_en drf_en count_en s3 s2 s1 s0] fsm
.model fsm d_state(state_file="pa_sequencer.state" reset_state=0 clk_delay=1n reset_delay=1n)

* count from the bias_wait state to 8191, held clear in every other state
aclear count_en count_clear inverter
acount0 count_en clk NULL count_clear q0 NULL toggle
acount1 q0 clk NULL count_clear q1 NULL toggle
acarry2 [q0 q1] t2 and
acount2 t2 clk NULL count_clear q2 NULL toggle
acarry3 [t2 q2] t3 and
acount3 t3 clk NULL count_clear q3 NULL toggle
acarry4 [t3 q3] t4 and
acount4 t4 clk NULL count_clear q4 NULL toggle
acarry5 [t4 q4] t5 and
acount5 t5 clk NULL count_clear q5 NULL toggle
acarry6 [t5 q5] t6 and
acount6 t6 clk NULL count_clear q6 NULL toggle
acarry7 [t6 q6] t7 and
acount7 t7 clk NULL count_clear q7 NULL toggle
acarry8 [t7 q7] t8 and
acount8 t8 clk NULL count_clear q8 NULL toggle
acarry9 [t8 q8] t9 and
acount9 t9 clk NULL count_clear q9 NULL toggle
acarry10 [t9 q9] t10 and
acount10 t10 clk NULL count_clear q10 NULL toggle
acarry11 [t10 q10] t11 and
acount11 t11 clk NULL count_clear q11 NULL toggle
acarry12 [t11 q11] t12 and
acount12 t12 clk NULL count_clear q12 NULL toggle
adone [t12 q12] count_done and
.model inverter d_inverter(rise_delay=1n fall_delay=1n)
.model toggle d_tff(clk_delay=1n reset_delay=1n)
.model and d_and(rise_delay=1n fall_delay=1n)

* drive the enables and the RF envelope
aen [den_vddnom den_vddh dbias_en] [en_vddnom en_vddh bias_en] logic_out
arf [drf_en] [rf_env] envelope
.model logic_out dac_bridge(out_low=0 out_high={logic_v} out_undef={logic_v/2})
.model envelope dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={rf_ramp_s} t_fall={rf_ramp_s})
.ends pa_sequencer
