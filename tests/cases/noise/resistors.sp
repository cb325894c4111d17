resistors with a known white differential output noise, for the noise band test
* outp sees 2 kOhm in parallel with 2 kOhm and outn sees 1 kOhm, so the density of
* v(outp,outn) is 4 k T 2 kOhm at every frequency; the test puts a bench's noise line
* in place of the marker below
vsp sp 0 dc 0 ac 1
rp sp outp 2k
rpg outp 0 2k
rn outn 0 1k
.temp 27

.control
set numdgt=12
* noise line
setplot noise2
let vout_uv = 1e6*onoise_total
echo "vout_uv = $&vout_uv"
.endc
.end
