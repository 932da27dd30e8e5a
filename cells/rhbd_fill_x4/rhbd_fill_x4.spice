* rhbd_fill_x4  fill, rails and ring segments only, 4 sites
.subckt rhbd_fill_x4 VDD VSS
.ends rhbd_fill_x4
