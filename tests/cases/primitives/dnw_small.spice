* deep n-well ring on VDDD around an empty 0.59 x 0.59 um isolated p-well, the least box
.subckt dnw_small VDDD
.ends
