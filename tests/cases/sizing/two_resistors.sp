* divider for the raw-file reader
v1 a 0 1 ac 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
.control
set filetype=ascii
option temp=-40
dc v1 0.5 1 0.5
write dc_m40.raw
ac lin 1 1e7 1e7
write ac_m40.raw
option temp=27
dc v1 0.5 1 0.5
write dc_27.raw
ac lin 1 1e7 1e7
write ac_27.raw
option temp=125
dc v1 0.5 1 0.5
write dc_125.raw
ac lin 1 1e7 1e7
write ac_125.raw
.endc
.end
