* n guard ring on VDD around an empty 10 x 10 um box
.subckt nring VDD
.ends
