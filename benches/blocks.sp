yamfilt blocks for the model
.include cells/ladder.sp
.include benches/reference.sp

* one ota beside its wells, inputs and outputs held at the mid-rail through
* drives that the top-level nodes heavy, light2, light3 and output switch on
.subckt under_test ib vcm vref heavy light2 light3 output vdd vss
xota in1p in1n in2p in2n in3p in3n outp outn bp bn cm cm vcm ib vdd vss ota
xwells in1p in1n in2p in2n in3p in3n outp outn bp bn cm cm vcm ib vdd vss ota_wells
e1p in1p vref heavy 0 0.5
e1n in1n vref heavy 0 -0.5
e2p in2p vref light2 0 0.5
e2n in2n vref light2 0 -0.5
e3p in3p vref light3 0 0.5
e3n in3n vref light3 0 -0.5
vop outp op dc 0
von outn on dc 0
eop op vref output 0 0.5
eon on vref output 0 -0.5
* short-circuit output current, 1 V per nA, for the noise runs
hp np 0 vop 1e9
hn nn 0 von 1e9
.ends

* the ota at its current from the bias block, as in the filter. The model runs the deck
* once for each ota and swaps ib1 with ib2 or ib3, since newton iteration found no
* operating point for the three otas in one deck.
xbias iref trim4 trim3 trim2 trim1 trim0 ib1 ib2 ib3 vdd 0 bias
xmid vcm vdd 0 midrail
* the drives sit at vdd/2, as on the ota bench: with their reference on the mid-rail,
* source stepping found no operating point for ota3 at ss_cold
vref vref 0 {vdd/2}
x1 ib1 vcm vref heavy light2 light3 output vdd 0 under_test
* the bias block's other outputs end in a load that holds them in saturation, since a
* floating output leaves source stepping a singular matrix
rspare2 ib2 vdd 10meg
rspare3 ib3 vdd 10meg
vheavy heavy 0 dc 0 ac 0
vlight2 light2 0 dc 0 ac 0
vlight3 light3 0 dc 0 ac 0
voutput output 0 dc 0 ac 0

* the ladder capacitors on the drives, so that each drive also moves one ladder node:
* heavy v1p, light2 v1n, light3 vlp and output v3p
xladder heavy light2 light3 lln output l3n ladder
vlln lln 0 dc 0
vl3n l3n 0 dc 0

* newton iteration on the lone otas needs more than the configuration's 2000 steps,
* as on the ota bench
.option itl1=10000

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
op
echo "vcm = $&v(vcm)"

* each drive in turn: output currents, bulk nodes, the drives' currents and the ladder's.
* Every analysis solves the operating point again, so each drive takes one sweep from
* near dc over the band.
foreach drive vheavy vlight2 vlight3 voutput
  alter $drive ac = 1
  ac dec 20 1e-6 2k
  wrdata ac_$drive i(v.x1.vop) i(v.x1.von) v(x1.bp) v(x1.bn) i(e.x1.e1p) i(e.x1.e1n) i(e.x1.e2p) i(e.x1.e2n) i(e.x1.e3p) i(e.x1.e3n) i(vlight2) i(voutput) i(vlln) i(vl3n)
  alter $drive ac = 0
  destroy all
end

* short-circuit output noise
noise v(x1.np,x1.nn) vheavy dec 20 0.5 2k
setplot noise1
wrdata noise onoise_spectrum
.endc
.end
