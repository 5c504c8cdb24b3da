v {xschem version=3.4.7 file_version=1.2
* RSP-14T testbench: a 1 and a 0 written through bitline drivers and read back onto 20 fF bitlines, tt 27 C
}
G {}
K {}
V {}
S {}
E {}
T {RSP-14T write and read at tt and 27 C on the schematic netlist} 0 -260 0 0 0.4 0.4 {}
T {BL and BLB carry 20 fF each. Each bitline driver is a source behind a switch that EN opens for the reads.} 0 -220 0 0 0.25 0.25 {}
C {rsp14t.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 320 -30 0 0 {name=p1 lab=BL}
C {lab_pin.sym} 320 -10 0 0 {name=p2 lab=BLB}
C {lab_pin.sym} 320 10 0 0 {name=p3 lab=WL}
C {lab_pin.sym} 400 -80 0 0 {name=p4 lab=VDD}
C {lab_pin.sym} 400 80 0 0 {name=p5 lab=VSS}
C {capa.sym} 600 -100 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 600 -130 0 0 {name=p6 lab=BL}
C {lab_pin.sym} 600 -70 0 0 {name=p7 lab=VSS}
C {capa.sym} 700 -100 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 700 -130 0 0 {name=p8 lab=BLB}
C {lab_pin.sym} 700 -70 0 0 {name=p9 lab=VSS}
C {vsource.sym} 0 200 0 0 {name=VVDD value=1.2 savecurrent=false}
C {lab_pin.sym} 0 170 0 0 {name=p10 lab=VDD}
C {lab_pin.sym} 0 230 0 0 {name=p11 lab=VSS}
C {vsource.sym} 100 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} 100 170 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} 100 230 0 0 {name=p13 lab=0}
C {vsource.sym} 200 200 0 0 {name=VWL value="pwl(0 0 1.1n 0 1.12n 1.2 1.9n 1.2 1.92n 0 3.1n 0 3.12n 1.2 3.6n 1.2 3.62n 0 5.1n 0 5.12n 1.2 5.9n 1.2 5.92n 0 7.1n 0 7.12n 1.2 7.6n 1.2 7.62n 0)" savecurrent=false}
C {lab_pin.sym} 200 170 0 0 {name=p14 lab=WL}
C {lab_pin.sym} 200 230 0 0 {name=p15 lab=VSS}
C {vsource.sym} 300 200 0 0 {name=VEN value="pwl(0 1.2 3n 1.2 3.02n 0 4n 0 4.02n 1.2 7n 1.2 7.02n 0 8n 0 8.02n 1.2)" savecurrent=false}
C {lab_pin.sym} 300 170 0 0 {name=p16 lab=EN}
C {lab_pin.sym} 300 230 0 0 {name=p17 lab=VSS}
C {vsource.sym} 400 200 0 0 {name=VBLD value="pwl(0 1.2 5n 1.2 5.02n 0 6n 0 6.02n 1.2)" savecurrent=false}
C {lab_pin.sym} 400 170 0 0 {name=p18 lab=BLD}
C {lab_pin.sym} 400 230 0 0 {name=p19 lab=VSS}
C {vsource.sym} 500 200 0 0 {name=VBLBD value="pwl(0 1.2 1n 1.2 1.02n 0 2n 0 2.02n 1.2)" savecurrent=false}
C {lab_pin.sym} 500 170 0 0 {name=p20 lab=BLBD}
C {lab_pin.sym} 500 230 0 0 {name=p21 lab=VSS}
C {switch_ngspice.sym} 700 200 0 0 {name=SBL model=swdrive device_model=""}
C {lab_pin.sym} 700 170 0 0 {name=p22 lab=BLD}
C {lab_pin.sym} 700 230 0 0 {name=p23 lab=BL}
C {lab_pin.sym} 660 200 0 0 {name=p24 lab=EN}
C {lab_pin.sym} 660 220 0 0 {name=p25 lab=VSS}
C {switch_ngspice.sym} 850 200 0 0 {name=SBLB model=swdrive device_model=""}
C {lab_pin.sym} 850 170 0 0 {name=p26 lab=BLBD}
C {lab_pin.sym} 850 230 0 0 {name=p27 lab=BLB}
C {lab_pin.sym} 810 200 0 0 {name=p28 lab=EN}
C {lab_pin.sym} 810 220 0 0 {name=p29 lab=VSS}
C {code_shown.sym} 0 320 0 0 {name=CONTROL only_toplevel=true value="
.lib cornerMOSlv.lib mos_tt
.include rsp14t.spice
.temp 27
.model swdrive sw vt=0.6 vh=0.1 ron=50 roff=1e12
.ic v(x1.q)=0 v(x1.qb)=1.2 v(x1.s0)=1.2 v(x1.s1)=0

.control
tran 2p 8.5n

* check the stored 0 before the first write
meas tran q_start find v(x1.q) at=0.9n
meas tran qb_start find v(x1.qb) at=0.9n
let start = qb_start - q_start
echo qb_minus_q_start_v = $&start

if start ge 0.9 * v(vdd)[0]
  meas tran q_write_1 find v(x1.q) at=2.9n
  meas tran qb_write_1 find v(x1.qb) at=2.9n
  meas tran bl_read_1 find v(bl) at=3.6n
  meas tran blb_read_1 find v(blb) at=3.6n
  meas tran q_read_1 find v(x1.q) at=4.9n
  meas tran qb_read_1 find v(x1.qb) at=4.9n
  meas tran q_write_0 find v(x1.q) at=6.9n
  meas tran qb_write_0 find v(x1.qb) at=6.9n
  meas tran bl_read_0 find v(bl) at=7.6n
  meas tran blb_read_0 find v(blb) at=7.6n
  meas tran q_read_0 find v(x1.q) at=8.5n
  meas tran qb_read_0 find v(x1.qb) at=8.5n
  let write_1_v = q_write_1 - qb_write_1
  let read_1_bitlines_v = bl_read_1 - blb_read_1
  let read_1_held_v = q_read_1 - qb_read_1
  let write_0_v = q_write_0 - qb_write_0
  let read_0_bitlines_v = bl_read_0 - blb_read_0
  let read_0_held_v = q_read_0 - qb_read_0
  echo write_1_q_minus_qb_v = $&write_1_v
  echo read_1_bl_minus_blb_v = $&read_1_bitlines_v
  echo read_1_q_minus_qb_v = $&read_1_held_v
  echo write_0_q_minus_qb_v = $&write_0_v
  echo read_0_bl_minus_blb_v = $&read_0_bitlines_v
  echo read_0_q_minus_qb_v = $&read_0_held_v
else
  echo state lost: Q - QB is not a stored 0 before the first write and no figure is printed
end
.endc
"}
