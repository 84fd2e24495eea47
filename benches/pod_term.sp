.subckt pod_term pad vterm
Rterm pad vterm 60 ; calibrated value, no corner spread
.ends pod_term
