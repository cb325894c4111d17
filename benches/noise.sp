yamfilt noise bench
.include benches/fixture.sp
vsp sp 0 dc {vdd/2} ac 1
vsn sn 0 dc {vdd/2}
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd 0 yamfilt

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
* onoise_total integrates over the swept points only: 0.25 Hz steps end on 150 Hz exactly
noise v(outp,outn) vsp lin 597 1 150
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
let vout_uv = 1e6*onoise_total
echo "vout_uv = $&vout_uv"
.endc
.end
