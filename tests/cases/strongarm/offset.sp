* StrongARM input offset of one mismatch sample at tt 27 C, by bisection over +-200 mV
.lib cornerMOSlv.lib mos_tt_mismatch
.include strongarm.spice
.option seed=1
.temp 27

xdut clk inp inn outp outn vdd 0 strongarm
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 100p 20p 20p 480p 1n)
vinp inp 0 1.2
vinn inn 0 1.2
cp outp 0 5f
cn outn 0 5f

.control
* bisect the INN offset below VDD at which the decision turns, 13 steps to 0.05 mV
let low = -0.2
let high = 0.2
let step = 0
while step < 13
  let middle = (low + high) / 2
  alter vinn dc = 1.2 - middle
  tran 2p 450p
  let last = length(v(outp)) - 1
  * read the latch nodes, which settle their sign before the outputs do near the offset
  if v(xdut.xn)[last] - v(xdut.xp)[last] gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* refuse a search that ended at either bound
if abs(low) gt 0.199
  echo offset past the search range
else
  let offset_mv = (low + high) / 2 * 1000
  echo offset_mv = $&offset_mv
end
.endc
.end
