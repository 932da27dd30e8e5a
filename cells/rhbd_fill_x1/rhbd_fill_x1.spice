* rhbd_fill_x1  fill, rails and ring segments only, 1 site
.subckt rhbd_fill_x1 VDD VSS
.ends rhbd_fill_x1
