* kelt sigma global multipliers, {{sample}}
.lib cornerMOSlv.lib {{section}}
{{seed_option}}
{{sources}}
.control
{{prints}}
.endc
.end
