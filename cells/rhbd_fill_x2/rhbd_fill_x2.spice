* rhbd_fill_x2  fill, rails and ring segments only, 2 sites
.subckt rhbd_fill_x2 VDD VSS
.ends rhbd_fill_x2
