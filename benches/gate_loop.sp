ota gate loop bench
.param ib_scale=1
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref ib 0 dc {20.2n*ib_scale}

* inputs at mid-rail
vi1p in1p vcm dc 0
vi1n in1n vcm dc 0
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0
vi3p in3p vcm dc 0
vi3n in3n vcm dc 0

* outputs held at mid-rail
vop outp vcm dc 0
von outn vcm dc 0

xdut in1p in1n in2p in2n in3p in3n outp outn bp bn cm cm vcm ib vdd 0 ota
xwells in1p in1n in2p in2n in3p in3n outp outn bp bn cm cm vcm ib vdd 0 ota_wells

* newton iteration on the lone ota needs more than the configuration's 2000 steps
* at ib scale 0.35 with the well diodes on the bulk nodes, where gmin and source
* stepping fail
.option itl1=10000

* disturbance current into the gate node, which the netlist joins to the ota's own vb
* by its flattened name, so that the loop stays closed on the extracted layout too
idist 0 xdut.vb dc 0 ac 0 pwl(0 0 50u 0 51u 1p)

.control
let ptat = ($temp + 273.15)/300.15
let ib_ref = @iref[dc]
alter iref dc = ib_ref*ptat

* step of 1 % of the gate node's load current, 5 nA a unit at 20.2 nA into ib
let step_a = 0.01*ib_ref*ptat/4
alter @idist[pwl] = [ 0 0 50u 0 51u $&step_a ]
save xdut.sr xdut.vb
tran 0.2u 650u
meas tran sr_start find v(xdut.sr) at=49u
meas tran sr_final avg v(xdut.sr) from=600u to=650u
meas tran sr_peak max v(xdut.sr) from=50u to=650u
meas tran vb_start find v(xdut.vb) at=49u
meas tran vb_final avg v(xdut.vb) from=600u to=650u
meas tran vb_peak max v(xdut.vb) from=50u to=650u
let overshoot_pct = 100*(sr_peak - sr_final)/(sr_final - sr_start)
let vb_overshoot_pct = 100*(vb_peak - vb_final)/(vb_final - vb_start)
let outside = abs(v(xdut.sr) - sr_final) gt 0.02*abs(sr_final - sr_start)
let settle_us = 1e6*(vecmax(time*outside) - 51u)
let sr_step_uv = 1e6*(sr_final - sr_start)
echo "overshoot_pct = $&overshoot_pct"
echo "vb_overshoot_pct = $&vb_overshoot_pct"
echo "settle_us = $&settle_us"
echo "sr_step_uv = $&sr_step_uv"

* loop gain from the same injection in ac: the replica source drives xna alone, so
* v(sr) over its low-frequency value is T/(1+T)
alter @idist[acmag] = 1
ac lin 1 1 1
let sr_low = mag(v(xdut.sr))
set sr_low = $&sr_low
ac dec 20 100 10meg
let closed = v(xdut.sr)/$sr_low
let loop = closed/(1 - closed)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase
let unity_khz = unity_hz/1000
echo "unity_khz = $&unity_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
