alterparam input_start={{input_start}}
alterparam input_end={{input_end}}
alterparam tfull={{ramp}}
alterparam load={{load}}
reset
tran {{step}} {{stop}} 0 {{step}}
{{crossings}}
destroy all
