* p guard ring on VSS around an empty 10 x 10 um box
.subckt pring VSS
.ends
