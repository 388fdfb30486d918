{{alterations}}
reset
op
{{prints}}
destroy all
