yamfilt power bench
.include benches/fixture.sp
* the power row is held at 27 C only
.param ref_temp=27
vsp sp 0 dc {vdd/2}
vsn sn 0 dc {vdd/2}
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd 0 yamfilt

.control
save vsup#branch vdd
tran 200u 20m
meas tran supply_current avg i(vsup) from=10m to=20m
meas tran supply_voltage avg v(vdd) from=10m to=20m
let power_uw = -1e6*supply_voltage*supply_current
echo "power_uw = $&power_uw"
.endc
.end
