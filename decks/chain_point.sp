alterparam tfull={{ramp}}
reset
{{tolerance}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{name}}_tin when v(in)={{input_level}} {{input_edge}}=1
meas tran {{name}}_tout when v(out)={{output_level}} {{output_edge}}=LAST
{{stage_measures}}
destroy all
