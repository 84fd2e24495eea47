.subckt pod_source ctl pad vss
* Conductance follows ctl (0 to 1 V) as a stand-in for the calibrated driver,
* so the caller sets the edge shape and ctl = 0 leaves the pad open.
Bpull pad vss i = v(pad, vss) * v(ctl, vss) / 48
.ends pod_source
