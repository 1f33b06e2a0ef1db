* comparator: capture by a dfxtp_1 on the falling edge, kickback and current at 40 MHz
.param vdd=1.8
.param over=1
.param vos=0
.param ctop=2.5p
.param period=25n
.param high=11.25n
.param first=5n

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND CLOCK
* The clock is high for 45 % of the cycle, so the falling edge that captures comes earliest.
VDDD vddd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {first} 50p 50p {high-50p} {period})
VCLKN clkn 0 PULSE({vdd} 0 {first} 50p 50p {high-50p} {period})

* TOP PLATES
* Each input holds 2.5 pF, set through a switch that opens 1 ns before each rising edge and
* closes 6 ns after the falling edge, once the comparator has reset. The differential input is a
* quarter LSB (VDDD / 8192, 0.22 mV at 1.8 V) beyond the comparator's own trip point vos, and
* changes sign every cycle, so every decision moves the SR latch.
CTP inp 0 {ctop}
CTN inn 0 {ctop}
STP srcp inp track 0 track_switch
STN srcn inn track 0 track_switch
.model track_switch sw(vt={vdd/2} vh=0.1 ron=10 roff=1e15)
VTRACK track 0 PULSE({vdd} 0 {first-1n} 50p 50p {high+7n-50p} {period})
BSRCP srcp 0 V={vdd/2 + vos/2} + {over*vdd/16384} * (2 * V(sign) - 1)
BSRCN srcn 0 V={vdd/2 - vos/2} - {over*vdd/16384} * (2 * V(sign) - 1)
VSIGN sign 0 PULSE(1 0 {first+high+7.5n} 50p 50p {period-100p} {2*period})

* DEVICE UNDER TEST AND THE REGISTER THAT READS IT
* The register has its own supply, so that I(VDDD) is the comparator's alone.
Xdut inp inn clk outp outn vddd 0 comparator
VREG vreg 0 {vdd}
Xreg clkn outp 0 0 vreg vreg q sky130_fd_sc_hd__dfxtp_1
CQ q 0 2f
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
  tran 20p 14n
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

* DECISIONS A QUARTER LSB BEYOND THE TRIP POINT
alterparam vos = $&trip
alterparam over = 1
reset
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p 230n 0 17p
wrdata decide.dat v(clk) v(outp) v(outn) v(q) v(inp) v(inn) v(track) i(vddd)
.endc
.end
