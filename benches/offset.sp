* StrongARM input-referred offset of one mismatch sample, by bisection inside one run
* The inputs are the decision bench's: 20 fF bitline capacitors precharged through a switch
* of the bench that opens between 50 and 60 ps, and the same 1 GHz clock, rising at 100 ps
* with a 20 ps edge. The differential input diff = INP - INN is set about a common mode at
* VDD (INP at VDD + diff/2, INN at VDD - diff/2) by alterparam and reset, which keep the
* run's mismatch sample. The decision is the sign of the latch nodes XN - XP at 595 ps,
* as the clock begins to fall: positive when OUTP wins.
* The search first bisects -50 to +50 mV in 9 steps. When every step decides one way, the
* offset lies past that bracket, and a second search bisects from 50 to 200 mV on that side
* in 10 steps. Either search ends with its interval under 0.2 mV, so offset_mv, its middle,
* is within 0.1 mV. A search that ends at its outer bound (200 mV) prints no offset_mv.
* offset_steps counts the transients run.

.param vdd=1.2 diff=0 cbit=20f cload=5f

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)

* precharge: each input follows its source until the release falls, then floats
vrelease release 0 pwl(0 {vdd} 50p {vdd} 60p 0)
vpre_p pre_p 0 {vdd+diff/2}
vpre_n pre_n 0 {vdd-diff/2}
sprecharge_p pre_p inp release 0 precharge
sprecharge_n pre_n inn release 0 precharge
.model precharge sw vt={vdd/2} vh=0.1 ron=100 roff=1e15

cinp inp 0 {cbit}
cinn inn 0 {cbit}

xdut clk inp inn outp outn vdd 0 strongarm
coutp outp 0 {cload}
coutn outn 0 {cload}

.control
let inner = 0.05
let outer = 0.2
let low = 0 - inner
let high = inner
let steps = 9
let pass = 1
let found = 0
let offset_steps = 0
while pass le 2
  let step = 0
  while step lt steps
    let middle = (low + high) / 2
    alterparam diff = $&middle
    reset
    tran 1p 600p
    meas tran xp_end find v(xdut.xp) at=595p
    meas tran xn_end find v(xdut.xn) at=595p
    if xn_end gt xp_end
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
    let offset_steps = offset_steps + 1
  end

  * an interval that kept a bound of its bracket saw no turn inside it
  if pass eq 1
    if high ge inner
      let low = inner
      let high = outer
      let steps = 10
    else
      if low le 0 - inner
        let low = 0 - outer
        let high = 0 - inner
        let steps = 10
      else
        let found = 1
        let pass = 3
      end
    end
  else
    if high lt outer
      if low gt 0 - outer
        let found = 1
      end
    end
  end
  let pass = pass + 1
end

echo offset_steps = $&offset_steps
if found
  let offset_mv = (low + high) / 2 * 1000
  echo offset_mv = $&offset_mv
else
  echo the search ended at its bound of 200 mV, so it prints no offset
end
.endc
.end
