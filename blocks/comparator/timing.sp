* comparator: decision time for a quarter LSB beyond its trip point, with the clock high for 50 ns
.param vdd=1.8
.param over=1
.param vos=0
.param ctop=2.5p

* SUPPLY AND CLOCK
* The clock stays high for 50 ns, so a decision slower than the 40 MHz high phase is still timed.
VDDD vddd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 50p 50p 49.95n 60n)

* TOP PLATES
* Each input holds 2.5 pF, set through a switch that opens 1 ns before each rising edge. The
* first decision is a quarter LSB (VDDD / 8192, 0.22 mV at 1.8 V) above the trip point vos,
* from an SR latch at 0, and the second a quarter LSB below it.
CTP inp 0 {ctop}
CTN inn 0 {ctop}
STP srcp inp track 0 track_switch
STN srcn inn track 0 track_switch
.model track_switch sw(vt={vdd/2} vh=0.1 ron=10 roff=1e15)
VTRACK track 0 PWL(0 {vdd} 4n {vdd} 4.05n 0 61n 0 61.05n {vdd} 64n {vdd} 64.05n 0)
BSRCP srcp 0 V={vdd/2 + vos/2} + {over*vdd/16384} * (2 * V(sign) - 1)
BSRCN srcn 0 V={vdd/2 - vos/2} - {over*vdd/16384} * (2 * V(sign) - 1)
VSIGN sign 0 PWL(0 1 62n 1 62.05n 0)

Xdut inp inn clk outp outn vddd 0 comparator
CP outp 0 2f
CN outn 0 2f
.ic v(outp)=0 v(outn)={vdd}

.control
* TRIP POINT
* The first decision alone, with no overdrive, bisected to 2.4 uV. Each decision is read in its
* own plot and kept in a variable, since vectors made with let stay in the plot that was current.
alterparam over = 0
let below = -20e-3
let above = 20e-3
let step = 0
while step < 14
  let middle = (below + above) / 2
  alterparam vos = $&middle
  reset
  tran 25p 50n 0 47p
  let ends = v(outp) - v(outn)
  let last = ends[length(ends) - 1]
  set decided = $&last
  setplot const
  destroy all
  if $decided > 0
    let above = middle
  else
    let below = middle
  end
  let step = step + 1
end
let trip = (below + above) / 2
let trip_mv = trip * 1e3
print trip_mv

* ONE DECISION OF EACH SIGN
alterparam vos = $&trip
alterparam over = 1
reset
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p 114n 0 17p
wrdata timing.dat v(clk) v(outp) v(outn)
.endc
.end
