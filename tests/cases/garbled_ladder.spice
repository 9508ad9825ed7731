* cat5 ladder with a damaged element value
.subckt cat5_100m inp inn outp outn vss
rsp inp p0 0.23
rp1 p0 p1 3.2x
.ends cat5_100m
