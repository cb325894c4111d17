yamfilt thd bench
.include benches/fixture.sp
vsp sp 0 dc {vdd/2} ac 0.5 sin({vdd/2} 0.125 10)
vsn sn 0 dc {vdd/2} ac -0.5 sin({vdd/2} -0.125 10)
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd 0 yamfilt

.control
set wr_vecnames
set wr_singlescale
set numdgt=12

* input amplitude for 500 mVpp differential at the output, from the 10 Hz gain
op
let half = v(vdd)/2
set half = $&half
ac lin 1 10 10
let gain_10hz = mag(v(outp)-v(outn))
let amplitude = 0.125/gain_10hz
let input_mvpp = 4000*amplitude
echo "input_mvpp = $&input_mvpp"
set amplitude = $&amplitude
alter @vsp[sin] = [ $half $amplitude 10 ]
alter @vsn[sin] = [ $half -$amplitude 10 ]

save outp outn sp sn
tran 100u 0.3 0 100u
let vd = v(outp)-v(outn)
let vin = v(sp)-v(sn)
wrdata tran.dat vd vin
.endc
.end
