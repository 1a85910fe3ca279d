* The compiled model ccdc_behav must sit in the folder ngspice runs in (iverilog -o ccdc_behav).
* Both input thresholds sit at vdd/2 because a band between them gives X, and 0 -> X -> 1 is two
* rising edges of trig in the model.
.subckt ccdc trig rst c0 c1 c2 c3 c4 c5 done overrun vdd vss
abridge_in [trig rst c0 c1 c2 c3 c4 c5] [dtrig drst dc0 dc1 dc2 dc3 dc4 dc5] ccdc_sense
acount [dtrig drst dc0 dc1 dc2 dc3 dc4 dc5] [ddone doverrun] ccdc_model
abridge_out [ddone doverrun] [done overrun] ccdc_drive
.model ccdc_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model ccdc_model d_cosim(simulation="ivlng" sim_args=["ccdc_behav"] delay=1p)
.model ccdc_drive dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends ccdc
