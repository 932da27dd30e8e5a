* rhbd_tap  well and substrate tie
.subckt rhbd_tap VDD VSS
.ends rhbd_tap
