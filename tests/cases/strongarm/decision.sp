* StrongARM decision at tt 27 C: VDD against VDD - 50 mV in both orders, 5 fF loads, 20 ps clock edge
.lib cornerMOSlv.lib mos_tt
.include strongarm.spice
.temp 27
.option seed=1

xdut clk inp inn outp outn vdd 0 strongarm
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 100p 20p 20p 480p 1n)
vinp inp 0 1.2
vinn inn 0 1.15
cp outp 0 5f
cn outn 0 5f

.control
* INP above INN: OUTP must rise
tran 1p 600p
meas tran clock_edge when v(clk)=0.6 rise=1
meas tran output_edge when v(outp)=0.6 rise=1
let decision_inp_ps = (output_edge - clock_edge) * 1e12
let correct_inp = (v(outp)[length(v(outp)) - 1] gt 0.9) * (v(outn)[length(v(outn)) - 1] lt 0.3)
echo decision_inp_ps = $&decision_inp_ps
echo correct_inp = $&correct_inp

* INN above INP: OUTN must rise
alter vinp dc = 1.15
alter vinn dc = 1.2
tran 1p 600p
meas tran clock_edge when v(clk)=0.6 rise=1
meas tran output_edge when v(outn)=0.6 rise=1
let decision_inn_ps = (output_edge - clock_edge) * 1e12
let correct_inn = (v(outn)[length(v(outn)) - 1] gt 0.9) * (v(outp)[length(v(outp)) - 1] lt 0.3)
echo decision_inn_ps = $&decision_inn_ps
echo correct_inn = $&correct_inn
.endc
.end
