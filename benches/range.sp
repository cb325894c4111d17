yamfilt range bench
.include benches/fixture.sp
vsp sp 0 dc {vdd/2} ac 1 sin({vdd/2} 0.125 10)
vsn sn 0 dc {vdd/2} sin({vdd/2} -0.125 10)
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd 0 yamfilt

.control
set wr_vecnames
set wr_singlescale
set numdgt=12

* integrated output noise; onoise_total integrates over the swept points only, and
* 0.25 Hz steps end on 150 Hz exactly
noise v(outp,outn) vsp lin 597 1 150
setplot noise2
let vout_uv = 1e6*onoise_total
echo "vout_uv = $&vout_uv" > noise.txt
op
let half = v(vdd)/2
set half = $&half

* 10 Hz tone at 600 mVpp to 800 mVpp differential, around the 1% point
save outp outn
foreach amplitude 0.15 0.175 0.2
  alter @vsp[sin] = [ $half $amplitude 10 ]
  alter @vsn[sin] = [ $half -$amplitude 10 ]
  tran 100u 0.5 0 100u
  let vd = v(outp)-v(outn)
  wrdata thd_{$amplitude}.dat vd
  destroy all
end
.endc
.end
