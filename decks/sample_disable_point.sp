alterparam tfull={{ramp}}
{{levels}}
{{reset}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{name}}_istart find i(vhold) at={{ramp_start}}
let {{name}}_share = i(vhold) / {{name}}_istart
meas tran {{name}}_tin when v({{input}})={{input_level}} {{input_edge}}=1
meas tran {{name}}_tout when {{name}}_share={{end_share}} fall=LAST
meas tran {{name}}_tupper when {{name}}_share={{upper_share}} fall=LAST
meas tran {{name}}_tlower when {{name}}_share={{lower_share}} fall=LAST
destroy all
