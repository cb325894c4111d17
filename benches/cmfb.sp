yamfilt cmfb bench
.include benches/fixture.sp
vsp sp 0 dc {vdd/2}
vsn sn 0 dc {vdd/2}
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd 0 yamfilt_core

* tian probes, cmfb output to the gates it drives
vp1 cmi1 cmo1 dc 0 ac 0
ip1 0 cmo1 dc 0 ac 0
vp2 cmi2 cmo2 dc 0 ac 0
ip2 0 cmo2 dc 0 ac 0
vp3 cmi3 cmo3 dc 0 ac 0
ip3 0 cmo3 dc 0 ac 0

.control
* loop 1: voltage, then current injection
alter vp1 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo1)/v(cmi1)
set voltage_plot = $curplot
alter vp1 ac = 0
alter ip1 ac = 1
ac dec 20 1 10meg
let ti = -(1+i(vp1))/i(vp1)
let tv = {$voltage_plot}.tv
let loop1 = (tv*ti - 1)/(tv + ti + 2)
let loop1_db = db(loop1)
let loop1_phase = 180/pi*cph(loop1)
meas ac phase1 find loop1_phase when loop1_db=0 fall=1
let pm1_deg = 180 + phase1
echo "pm1_deg = $&pm1_deg"
alter ip1 ac = 0

* loop 2: voltage, then current injection
alter vp2 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo2)/v(cmi2)
set voltage_plot = $curplot
alter vp2 ac = 0
alter ip2 ac = 1
ac dec 20 1 10meg
let ti = -(1+i(vp2))/i(vp2)
let tv = {$voltage_plot}.tv
let loop2 = (tv*ti - 1)/(tv + ti + 2)
let loop2_db = db(loop2)
let loop2_phase = 180/pi*cph(loop2)
meas ac phase2 find loop2_phase when loop2_db=0 fall=1
let pm2_deg = 180 + phase2
echo "pm2_deg = $&pm2_deg"
alter ip2 ac = 0

* loop 3: voltage, then current injection
alter vp3 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo3)/v(cmi3)
set voltage_plot = $curplot
alter vp3 ac = 0
alter ip3 ac = 1
ac dec 20 1 10meg
let ti = -(1+i(vp3))/i(vp3)
let tv = {$voltage_plot}.tv
let loop3 = (tv*ti - 1)/(tv + ti + 2)
let loop3_db = db(loop3)
let loop3_phase = 180/pi*cph(loop3)
meas ac phase3 find loop3_phase when loop3_db=0 fall=1
let pm3_deg = 180 + phase3
echo "pm3_deg = $&pm3_deg"
alter ip3 ac = 0
.endc
.end
