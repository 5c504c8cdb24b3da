* StrongARM input offset at tt 27 C with a 10 mV step on the LATCH_NP gate, by bisection over +-200 mV
.lib cornerMOSlv.lib mos_tt
.include strongarm.spice
.temp 27

xdut clk inp inn outp outn vdd 0 strongarm
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 100p 20p 20p 480p 1n)
vinp inp 0 1.2
vinn inn 0 1.2
cp outp 0 5f
cn outn 0 5f

.control
* bisect the INN offset below VDD at which the decision turns, 16 steps
let low = -0.2
let high = 0.2
let step = 0
while step < 16
  let middle = (low + high) / 2
  alter vinn dc = 1.2 - middle
  tran 2p 600p
  let last = length(v(outp)) - 1
  if v(outp)[last] - v(outn)[last] gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* refuse a search that ended at either bound
if high - low gt 1e-3
  echo bisection did not converge
else
  if abs(low) gt 0.199
    echo offset past the search range
  else
    let offset_mv = (low + high) / 2 * 1000
    echo offset_mv = $&offset_mv
  end
end
.endc
.end
