yamfilt tones bench
.include benches/fixture.sp
* 10 Hz and 450 Hz, 100 mVpp each, differential
vsp sp10 0 dc {vdd/2} sin({vdd/2} 0.05 10)
vsp450 sp sp10 dc 0 sin(0 0.05 450)
vsn sn10 0 dc {vdd/2} sin({vdd/2} -0.05 10)
vsn450 sn sn10 dc 0 sin(0 -0.05 450)
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd 0 yamfilt

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save outp outn sp sn
tran 20u 0.3 0 20u
let vd = v(outp)-v(outn)
let vin = v(sp)-v(sn)
wrdata tones.dat vd vin
.endc
.end
