* StrongARM decision from precharged bitlines: VDD against VDD - 50 mV, in both orders
* Each input is a 20 fF bitline capacitor, precharged through a switch of the bench that
* opens between 50 and 60 ps, so the inputs float before the clock rises.
* Clock: 1 GHz. It rises at 100 ps with a 20 ps edge (0 to 100%), stays high for 480 ps,
* falls in 20 ps and stays low for 480 ps, so evaluation and reset each have 500 ps.
* Each output carries 5 fF.
* correct is 1 only when, in both orders, the right output is above 90% and the other below
* 10% of VDD at 595 ps, as the clock begins to fall, the other never rose through 50% of VDD
* while the clock was high, and both outputs are below 10% of VDD again at 1090 ps, at the
* end of the reset phase. loser_peak_mv is the highest that the other output rose.
* decision_ps runs from the clock at 50% VDD to the rising output at 50% VDD, the slower order.
* kickback_inp_mv and kickback_inn_mv are the deepest dip of each input below its precharged
* level while the clock is high, the larger of the two orders.

.param vdd=1.2 input=50m cbit=20f cload=5f

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)

* precharge: each input follows its source until the release falls, then floats
vrelease release 0 pwl(0 {vdd} 50p {vdd} 60p 0)
vpre_p pre_p 0 {vdd}
vpre_n pre_n 0 {vdd-input}
sprecharge_p pre_p inp release 0 precharge
sprecharge_n pre_n inn release 0 precharge
.model precharge sw vt={vdd/2} vh=0.1 ron=100 roff=1e15

cinp inp 0 {cbit}
cinn inn 0 {cbit}

xdut clk inp inn outp outn vdd 0 strongarm
coutp outp 0 {cload}
coutn outn 0 {cload}

.control
let order = 1
let correct = 1
let decision_ps = 0
let kickback_inp_mv = 0
let kickback_inn_mv = 0
let loser_peak_mv = 0
while order le 2
  tran 1p 1.1n
  let top = v(vdd)[0]
  let half = 0.5 * top
  let high90 = 0.9 * top
  let low10 = 0.1 * top

  * levels at the end of evaluation and of reset, and the precharged inputs
  meas tran p_end find v(outp) at=595p
  meas tran n_end find v(outn) at=595p
  meas tran p_reset find v(outp) at=1090p
  meas tran n_reset find v(outn) at=1090p
  meas tran inp_level find v(inp) at=95p
  meas tran inn_level find v(inn) at=95p
  meas tran inp_least min v(inp) from=100p to=600p
  meas tran inn_least min v(inn) from=100p to=600p
  meas tran p_peak max v(outp) from=100p to=595p
  meas tran n_peak max v(outn) from=100p to=595p
  meas tran t_clock when v(clk)=$&half rise=1

  * INP above INN must raise OUTP, and INN above INP must raise OUTN
  if inp_level gt inn_level
    let right = (p_end gt high90) * (n_end lt low10) * (n_peak lt half)
    let peak = n_peak
  else
    let right = (n_end gt high90) * (p_end lt low10) * (p_peak lt half)
    let peak = p_peak
  end
  if peak * 1000 gt loser_peak_mv
    let loser_peak_mv = peak * 1000
  end
  let reset_done = (p_reset lt low10) * (n_reset lt low10)
  if order eq 1
    echo inp_above_right = $&right
    echo inp_above_reset_done = $&reset_done
  else
    echo inn_above_right = $&right
    echo inn_above_reset_done = $&reset_done
  end
  let correct = correct * right * reset_done

  * time the output that should win only where it rose, so that a wrong decision prints correct = 0
  if inp_level gt inn_level
    let winner_end = p_end
  else
    let winner_end = n_end
  end
  if winner_end gt half
    if inp_level gt inn_level
      meas tran t_out when v(outp)=$&half rise=1 td=$&t_clock
    else
      meas tran t_out when v(outn)=$&half rise=1 td=$&t_clock
    end
    let order_ps = (t_out - t_clock) * 1e12
    if order eq 1
      echo inp_above_ps = $&order_ps
    else
      echo inn_above_ps = $&order_ps
    end
    if order_ps gt decision_ps
      let decision_ps = order_ps
    end
  end

  let dip_p = (inp_level - inp_least) * 1000
  let dip_n = (inn_level - inn_least) * 1000
  if dip_p gt kickback_inp_mv
    let kickback_inp_mv = dip_p
  end
  if dip_n gt kickback_inn_mv
    let kickback_inn_mv = dip_n
  end

  * swap the precharge levels for the second order
  let level_p = v(pre_p)[0]
  let level_n = v(pre_n)[0]
  alter vpre_p dc = $&level_n
  alter vpre_n dc = $&level_p
  let order = order + 1
end

echo correct = $&correct
if correct
  echo decision_ps = $&decision_ps
end
echo kickback_inp_mv = $&kickback_inp_mv
echo kickback_inn_mv = $&kickback_inn_mv
echo loser_peak_mv = $&loser_peak_mv
.endc
.end
