* comparator: input offset by bisection of a DC input
.param vdd=1.8
.param vtest=0
.param span=20m

* SUPPLY AND CLOCK
VDDD vddd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 50p 50p 11.2n 25n)

* INPUTS
* The SR latch starts at 0 and the decision at 5 ns compares vtest.
VINP inp 0 {vdd/2+vtest/2}
VINN inn 0 {vdd/2-vtest/2}
.ic v(outp)=0 v(outn)={vdd}

Xdut inp inn clk outp outn vddd 0 comparator
CP outp 0 2f
CN outn 0 2f

.control
* Each decision is read in its own plot, then kept in a variable, since vectors made with let
* stay in the plot that was current.
let span = 20e-3
let low = -span
let high = span

alterparam vtest = $&low
reset
tran 20p 16n
let ends = v(outp) - v(outn)
let last = ends[length(ends) - 1]
set at_low = $&last
setplot const
destroy all
alterparam vtest = $&high
reset
tran 20p 16n
let ends = v(outp) - v(outn)
let last = ends[length(ends) - 1]
set at_high = $&last
setplot const
destroy all

* Both ends of the search must decide as expected, or no offset is printed.
if $at_low < 0 and $at_high > 0
  let step = 0
  while step < 14
    let middle = (low + high) / 2
    alterparam vtest = $&middle
    reset
    tran 20p 16n
    let ends = v(outp) - v(outn)
    let last = ends[length(ends) - 1]
    set decided = $&last
    setplot const
    destroy all
    if $decided > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset_mv = (low + high) / 2 * 1e3
  let offset_abs_mv = abs(offset_mv)
  print offset_mv offset_abs_mv
else
  echo offset search did not bracket the trip point: $at_low at -span, $at_high at +span
end
.endc
.end
