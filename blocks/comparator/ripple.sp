* comparator: offset shift with a 20 mVpp, 5 MHz ripple on VDDD
.param vdd=1.8
.param vtest=0
.param ripple=0
.param phase=0

* SUPPLY AND CLOCK
* The ripple's phase at the decision is phase + 9 degrees, the 5 ns to the clock edge.
VDDD vddd 0 SIN({vdd} {ripple} 5MEG 0 0 {phase})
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
let wide = 20e-3
let cell = 2 * wide / 16384

* CLEAN OFFSET
let low = -wide
let high = wide
let step = 0
while step < 14
  let middle = (low + high) / 2
  alterparam vtest = $&middle
  reset
  tran 50p 13n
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
let clean = (low + high) / 2
let clean_low = low

* OFFSET AT EIGHT PHASES OF THE RIPPLE
* Each search runs on the clean search's grid, 512 cells either side of its last cell, so an
* unchanged offset ends in the same cell and a shift is a whole number of cells.
alterparam ripple = 10e-3
let worst = 0
let shift_count = 0
let phase = 0
while phase < 360
  alterparam phase = $&phase
  let low = clean_low - 512 * cell
  let high = clean_low + 512 * cell
  let step = 0
  let bracket = 0
  while step < 12
    if step = 0
      let middle = low
    else
      if step = 1
        let middle = high
      else
        let middle = (low + high) / 2
      end
    end
    alterparam vtest = $&middle
    reset
    tran 50p 13n
    let ends = v(outp) - v(outn)
    let last = ends[length(ends) - 1]
    set decided = $&last
    setplot const
    destroy all
    if step < 2
      if step = 0 and $decided < 0
        let bracket = bracket + 1
      end
      if step = 1 and $decided > 0
        let bracket = bracket + 1
      end
    else
      if $decided > 0
        let high = middle
      else
        let low = middle
      end
    end
    let step = step + 1
  end
  if bracket = 2
    let shift = floor(abs((low + high) / 2 - clean) / cell + 0.5) * cell
    if shift > worst
      let worst = shift
    end
    let shift_count = shift_count + 1
  else
    echo ripple phase $&phase: the shift is beyond the 1.25 mV search
  end
  let phase = phase + 45
end

* Every phase must have been bracketed, or no figure is printed.
if shift_count = 8
  let offset_mv = clean * 1e3
  let ripple_shift_uv = worst * 1e6
  print offset_mv ripple_shift_uv
end
.endc
.end
