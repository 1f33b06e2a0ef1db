* deep n-well ring on VDDD around an empty 12 x 6 um isolated p-well
.subckt dnw_large VDDD
.ends
