alterparam tfull={{ramp}}
alterparam load={{load}}
{{levels}}
{{reset}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{name}}_tin when v({{input}})={{input_level}} {{input_edge}}=1
meas tran {{name}}_tout when v({{output}})={{output_level}} {{output_edge}}=1
meas tran {{name}}_tlower when v({{output}})={{lower_level}} {{output_edge}}=1
meas tran {{name}}_tupper when v({{output}})={{upper_level}} {{output_edge}}=1
destroy all
