yamfilt midrail bench

vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd})
xdut vcm vdd 0 midrail

* the wells of the three otas as drawn, of which only the vcm wells load the mid-rail,
* and the lower diode's own well, estimated as in the top level
vsignal signal 0 {vdd/2}
xwells1 signal signal signal signal signal signal signal signal signal signal signal signal vcm signal vdd 0 ota_wells
xwells2 signal signal signal signal signal signal signal signal signal signal signal signal vcm signal vdd 0 ota_wells
xwells3 signal signal signal signal signal signal signal signal signal signal signal signal vcm signal vdd 0 ota_wells
dwell 0 vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=500 pj=90

* p+ junctions of those devices on their wells (3 x 714 fingers of
* 0.55/0.15 um), 50 mV forward or reverse, with the channels off
eref jref 0 vcm 0 1
vjunction jsrc jref dc 0.05
xjunction jsrc jsrc jsrc vcm sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=171 ad=171 ps=1800 pd=1800

.control
* vcm with the junctions forward, then reverse
op
let supply_na = -1e9*i(vsup)
echo "supply_na = $&supply_na"
let forward_mv = 1000*(v(vcm) - v(vdd)/2)
set forward_mv = "$&forward_mv"
alter vjunction dc = -0.05
op
let vcm_error_mv = 1000*(v(vcm) - v(vdd)/2)
if abs($forward_mv) > abs(vcm_error_mv)
  let vcm_error_mv = $forward_mv
end
echo "vcm_error_mv = $&vcm_error_mv"

* start-up from 0 V with a 1 ms supply ramp
alter vjunction dc = 0.05
save v(vcm) v(vdd)
tran 20u 21m uic
meas tran vcm_end find v(vcm) at=21m
meas tran vdd_end find v(vdd) at=21m
let settle_error_mv = 1000*(vcm_end - vdd_end/2)
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
