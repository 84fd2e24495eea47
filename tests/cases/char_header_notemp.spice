* tt without a temperature line
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7
.param rscale=1.0
