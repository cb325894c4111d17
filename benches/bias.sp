yamfilt bias bench

* bias supply, measured alone; the ota loads have their own
vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vload vload 0 dc {vdd} pwl(0 0 1m {vdd})
vbench vbench 0 1.8
bref vbench irefm i=20n*(temper+273.15)/300.15
vmref irefm iref 0
istep vbench iref dc 0 pwl(0 0 10m 0 10.01m 0.2n)

* trim code, mid code in the transient
vt4 t4 0 dc {vdd} pwl(0 0 1m {vdd})
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
rt4 t4 trim4 10k
rt3 t3 trim3 10k
rt2 t2 trim2 10k
rt1 t1 trim1 10k
rt0 t0 trim0 10k

xdut iref trim4 trim3 trim2 trim1 trim0 ib1 ib2 ib3 vdd 0 bias

* each ib pin drives the ib load of an ota: its self-cascode diode and the
* gates of the devices that the ota mirrors from it, copied from the ota cell
vm1 p1 ib1 0
vm2 p2 ib2 0
vm3 p3 ib3 0
xload1 p1 vload otaib
xload2 p2 vload otaib
xload3 p3 vload otaib

.subckt otaib ib vload
xdt ib ib wd vload sky130_fd_pr__pfet_01v8_lvt w=230.4 l=8 as=33.41 ad=33.41 ps=230.7 pd=230.7
xdb wd ib vload vload sky130_fd_pr__pfet_01v8_lvt w=76.8 l=8 as=11.14 ad=11.14 ps=77.09 pd=77.09
xt1t 0 ib wt1 vload sky130_fd_pr__pfet_01v8_lvt w=172.8 l=8 as=25.06 ad=25.06 ps=173.1 pd=173.1
xt1b wt1 ib vload vload sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89
xt2t 0 ib wt2 vload sky130_fd_pr__pfet_01v8_lvt w=172.8 l=8 as=25.06 ad=25.06 ps=173.1 pd=173.1
xt2b wt2 ib vload vload sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89
xrst 0 ib wrs vload sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89
xrsb wrs ib vload vload sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=2.784 ad=2.784 ps=19.49 pd=19.49
xvbt 0 ib wvb vload sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89
xvbb wvb ib vload vload sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=2.784 ad=2.784 ps=19.49 pd=19.49
xfpt 0 ib wfp vload sky130_fd_pr__pfet_01v8_lvt w=151.2 l=4 as=21.92 ad=21.92 ps=151.5 pd=151.5
xfpb wfp ib vload vload sky130_fd_pr__pfet_01v8_lvt w=16.7 l=8 as=2.421 ad=2.421 ps=16.99 pd=16.99
xfnt 0 ib wfn vload sky130_fd_pr__pfet_01v8_lvt w=151.2 l=4 as=21.92 ad=21.92 ps=151.5 pd=151.5
xfnb wfn ib vload vload sky130_fd_pr__pfet_01v8_lvt w=16.7 l=8 as=2.421 ad=2.421 ps=16.99 pd=16.99
xtat 0 ib wta vload sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89
xtab wta ib vload vload sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=2.784 ad=2.784 ps=19.49 pd=19.49
xtct 0 ib wtc vload sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89
xtcb wtc ib vload vload sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=2.784 ad=2.784 ps=19.49 pd=19.49
.ends otaib

.control
* corner values
op
let corner_vdd = v(vdd)
let ut_mv = 1000*8.617e-5*300.15*i(vmref)/20n
set corner_vdd = "$&corner_vdd"
set ut_mv = "$&ut_mv"
let supply_na = -1e9*i(vsup)
echo "supply_na = $&supply_na"
let ib1_na = 1e9*i(vm1)
let ib2_ratio = i(vm2)/i(vm1)
let ib3_ratio = i(vm3)/i(vm1)
echo "ib1_na = $&ib1_na"
echo "ib2_ratio = $&ib2_ratio"
echo "ib3_ratio = $&ib3_ratio"

* leakage of the five open switches at code 0, in lsb
alter vt4 dc = 0
op
let leak = @m.xdut.xsw0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsw1.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = leak + @m.xdut.xsw2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsw3.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = leak + @m.xdut.xsw4.msky130_fd_pr__nfet_01v8_lvt[id]
let switch_leak_lsb = leak/(i(vmref)*0.6/31)
echo "switch_leak_lsb = $&switch_leak_lsb"

* largest switch drop and least headroom of the dac units, all bits on
alter vt4 dc = $corner_vdd
alter vt3 dc = $corner_vdd
alter vt2 dc = $corner_vdd
alter vt1 dc = $corner_vdd
alter vt0 dc = $corner_vdd
op
let drop = v(xdut.s) - v(xdut.d0)
let drop = max(drop, v(xdut.s) - v(xdut.d1))
let drop = max(drop, v(xdut.s) - v(xdut.d2))
let drop = max(drop, v(xdut.s) - v(xdut.d3))
let drop = max(drop, v(xdut.s) - v(xdut.d4))
let drop = max(drop, v(xdut.s) - v(xdut.dfix))
let drop = max(drop, v(iref) - v(xdut.dref))
let switch_drop_mv = 1000*drop
echo "switch_drop_mv = $&switch_drop_mv"
let least = min(v(xdut.d0), v(xdut.d4))
let least = min(least, v(xdut.dfix))
let least = min(least, v(xdut.dref))
let least = min(least, v(xdut.m))
let least = min(least, v(ib1))
let least = min(least, v(ib2))
let least = min(least, v(ib3))
let headroom_ut = 1000*least/$ut_mv
echo "headroom_ut = $&headroom_ut"

* dac law at the corner on six codes (ib1 is 1.26 idac), drift against 0.6 V and 27 C on every code
set dac_worst = 0
set drift1_worst = 0
set drift2_worst = 0
set drift3_worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam vdd = $corner_vdd
  reset
  let level4 = $corner_vdd*floor($code/16)
  let level3 = $corner_vdd*(floor($code/8) - 2*floor($code/16))
  let level2 = $corner_vdd*(floor($code/4) - 2*floor($code/8))
  let level1 = $corner_vdd*(floor($code/2) - 2*floor($code/4))
  let level0 = $corner_vdd*($code - 2*floor($code/2))
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let law = 1.26*i(vmref)*(0.7 + 0.6*$code/31)
  let error = 100*(i(vm1)/law - 1)
  let listed = ($code = 0) | ($code = 1) | ($code = 15) | ($code = 16) | ($code = 30) | ($code = 31)
  if listed & (abs(error) > abs($dac_worst))
    set dac_worst = "$&error"
  end
  let i1 = i(vm1)
  let i2 = i(vm2)
  let i3 = i(vm3)
  let ir = i(vmref)
  set corner_i1 = "$&i1"
  set corner_i2 = "$&i2"
  set corner_i3 = "$&i3"
  set corner_ir = "$&ir"

  alterparam vdd = 0.6
  reset
  option temp = 27
  let level4 = 0.6*floor($code/16)
  let level3 = 0.6*(floor($code/8) - 2*floor($code/16))
  let level2 = 0.6*(floor($code/4) - 2*floor($code/8))
  let level1 = 0.6*(floor($code/2) - 2*floor($code/4))
  let level0 = 0.6*($code - 2*floor($code/2))
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let ptat = $corner_ir/i(vmref)
  let drift1 = 100*($corner_i1/i(vm1)/ptat - 1)
  let drift2 = 100*($corner_i2/i(vm2)/ptat - 1)
  let drift3 = 100*($corner_i3/i(vm3)/ptat - 1)
  if abs(drift1) > abs($drift1_worst)
    set drift1_worst = "$&drift1"
  end
  if abs(drift2) > abs($drift2_worst)
    set drift2_worst = "$&drift2"
  end
  if abs(drift3) > abs($drift3_worst)
    set drift3_worst = "$&drift3"
  end
end
echo "dac_error_pct = $dac_worst"
echo "drift_pct = $drift1_worst"
echo "drift2_pct = $drift2_worst"
echo "drift3_pct = $drift3_worst"

* start-up from 0 V with a 1 ms supply ramp, then a 1 % reference step at 10 ms
alterparam vdd = $corner_vdd
reset
op
let settled = i(vm1)
set settled = "$&settled"
save i(vm1)
tran 5u 14m uic
meas tran start_value find i(vm1) at=9.9m
meas tran step_final find i(vm1) at=14m
meas tran step_peak max i(vm1) from=10m to=14m
let startup_error_pct = 100*(start_value/$settled - 1)
let step_overshoot_pct = 100*(step_peak - step_final)/(step_final - start_value)
echo "startup_error_pct = $&startup_error_pct"
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
