ota bench
.param ib_scale=1
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref ib 0 dc {20.2n*ib_scale}

* inputs at mid-rail, one differential drive at a time
vi1p in1p vcm dc 0 ac 0
vi1n in1n vcm dc 0 ac 0
vi2p in2p vcm dc 0 ac 0
vi2n in2n vcm dc 0 ac 0
vi3p in3p vcm dc 0 ac 0
vi3n in3n vcm dc 0 ac 0

* outputs held at mid-rail for short-circuit current
vop outp vcm dc 0 ac 0
von outn vcm dc 0 ac 0

* current into the bulk node, for its capacitance
ibulk 0 bp dc 0 ac 0

xdut in1p in1n in2p in2n in3p in3n outp outn bp bn cm cm vcm ib vdd 0 ota
xwells in1p in1n in2p in2n in3p in3n outp outn bp bn cm cm vcm ib vdd 0 ota_wells

* newton iteration on the lone ota needs more than the configuration's 2000 steps
* at ib scale 0.35 with the well diodes on the bulk nodes, where gmin and source
* stepping fail
.option itl1=10000

.control
* reference proportional to absolute temperature, set here rather than by a
* b-source, whose temper term keeps newton iteration from converging at ss_cold
let ptat = ($temp + 273.15)/300.15
let ib_ref = @iref[dc]
alter iref dc = ib_ref*ptat
let ut = 8.617333e-5*($temp + 273.15)
op
let bulk_offset_mv = 1000*((v(bp)+v(bn))/2 - v(vcm))
let source_well_mv = 1000*(v(xdut.s1) - v(bp))
let drain_headroom_mv = 1000*(v(xdut.s1) - v(xdut.d1))
let gate_mv = 1000*v(xdut.vb)
let ib_mv = 1000*v(ib)
let output_cm_na = 1e9*(i(vop) + i(von))/2
let output_offset_na = 1e9*(i(vop) - i(von))/2
let bulk_diff_mv = 1000*(v(bp) - v(bn))
echo "bulk_offset_mv = $&bulk_offset_mv"
echo "source_well_mv = $&source_well_mv"
echo "drain_headroom_mv = $&drain_headroom_mv"
echo "gate_mv = $&gate_mv"
echo "ib_mv = $&ib_mv"
echo "output_cm_na = $&output_cm_na"
echo "output_offset_na = $&output_offset_na"
echo "bulk_diff_mv = $&bulk_diff_mv"

* well junctions beyond the area term that magic extracts (0.12 fF/um2), on the
* bulk node and on the worst divider input port
let bulk_junction_pf = 1e12*(@d.xwells.dwbp[cd] - 0.12e-15*@d.xwells.dwbp[area])
let port_junction_pf = 1e12*(@d.xwells.dwin1p[cd] - 0.12e-15*@d.xwells.dwin1p[area])
let port2_pf = 1e12*(@d.xwells.dwin2p[cd] - 0.12e-15*@d.xwells.dwin2p[area])
let port3_pf = 1e12*(@d.xwells.dwin3p[cd] - 0.12e-15*@d.xwells.dwin3p[area])
if port2_pf > port_junction_pf
  let port_junction_pf = port2_pf
end
if port3_pf > port_junction_pf
  let port_junction_pf = port3_pf
end
echo "bulk_junction_pf = $&bulk_junction_pf"
echo "port_junction_pf = $&port_junction_pf"

* headroom from node voltages only, so that the extracted layout runs too:
* |vds| of every saturated device (self-cascode tops, pairs, xna) and the vgs
* of every diode-connected unit, less 4 ut. The load of vb is left out, since
* vb must fall near vss at ss 0 C and no current is copied from it. xcf works
* at the vds of its own reference diode, so it is held to 4 ut overall as a
* diode is.
let m = vector(33)
let m[0] = v(xdut.wt1) - v(xdut.s1)
let m[1] = v(xdut.wt2) - v(xdut.s2)
let m[2] = v(xdut.wrs) - v(xdut.sr)
let m[3] = v(xdut.wvb) - v(xdut.vb)
let m[4] = v(xdut.wta) - v(xdut.ta)
let m[5] = v(xdut.wtc) - v(xdut.tc)
let m[6] = v(xdut.s1) - v(xdut.d1)
let m[7] = v(xdut.s2) - v(xdut.d2)
let m[8] = v(xdut.sr) - v(xdut.dr)
let m[9] = v(xdut.ta) - v(xdut.cx)
let m[10] = v(xdut.ta) - v(cm)
let m[11] = v(xdut.tc) - v(xdut.cx)
let m[12] = v(xdut.tc) - v(cm)
let m[13] = v(xdut.vb)
let m[14] = v(xdut.p1) - v(xdut.wq1)
let m[15] = v(xdut.p2) - v(xdut.wq2)
let m[16] = v(outp) - v(xdut.wsp)
let m[17] = v(outn) - v(xdut.wsn)
let m[18] = v(outp) - v(xdut.wkp)
let m[19] = v(outn) - v(xdut.wkn)
let m[20] = v(cm)
let m[21] = v(xdut.wop) - v(outp)
let m[22] = v(xdut.won) - v(outn)
let m[23] = v(xdut.wfp) - v(outp)
let m[24] = v(xdut.wfn) - v(outn)
let m[25] = v(vdd) - v(ib)
let m[26] = v(vdd) - v(xdut.p1)
let m[27] = v(vdd) - v(xdut.p2)
let m[28] = v(xdut.d1)
let m[29] = v(xdut.d2)
let m[30] = v(xdut.dr)
let m[31] = v(xdut.cx)
let m[32] = v(cm)
let saturation_margin_mv = 1000*(vecmin(m) - 4*ut)
echo "saturation_margin_mv = $&saturation_margin_mv"

* heavy input: divider gain near dc, at 1 Hz, 10 Hz and 150 Hz, and transconductance
alter vi1p ac = 0.5
alter vi1n ac = -0.5
ac lin 1 1e-9 1e-9
let divider_dc = real(v(bp)-v(bn))
echo "divider_dc = $&divider_dc"
set divider_dc = $&divider_dc
ac lin 1 1 1
let divider_1hz = mag(v(bp)-v(bn))
set divider_1hz = $&divider_1hz
ac lin 1 10 10
let divider_ac = real(v(bp)-v(bn))
let divider_10hz = mag(v(bp)-v(bn))
let divider_10hz_deg = 180/pi*cph(v(bp)-v(bn))
set divider_10hz = $&divider_10hz
set divider_10hz_deg = $&divider_10hz_deg
let divider_ratio = $divider_dc/divider_ac
let divider_flat_ratio = $divider_1hz/mag(v(bp)-v(bn))
let gm1_ns = 1e9*real(i(vop)-i(von))/2
echo "divider_ac = $&divider_ac"
echo "divider_ratio = $&divider_ratio"
echo "divider_flat_ratio = $&divider_flat_ratio"
echo "gm1_ns = $&gm1_ns"
set gm1_ns = $&gm1_ns
ac lin 1 150 150
let gm1_phase_deg = 180/pi*cph(i(vop)-i(von))
let gm1_150hz_ns = 1e9*mag(i(vop)-i(von))/2
let divider_shelf = mag(v(bp)-v(bn))/$divider_10hz
let divider_lag_deg = 180/pi*cph(v(bp)-v(bn)) - ($divider_10hz_deg)
echo "gm1_phase_deg = $&gm1_phase_deg"
echo "gm1_150hz_ns = $&gm1_150hz_ns"
echo "divider_shelf = $&divider_shelf"
echo "divider_lag_deg = $&divider_lag_deg"
alter vi1p ac = 0
alter vi1n ac = 0

* light inputs
alter vi2p ac = 0.5
alter vi2n ac = -0.5
ac lin 1 10 10
let gm2_ns = 1e9*real(i(vop)-i(von))
echo "gm2_ns = $&gm2_ns"
alter vi2p ac = 0
alter vi2n ac = 0
alter vi3p ac = 0.5
alter vi3n ac = -0.5
ac lin 1 10 10
let gm3_ns = 1e9*real(i(vop)-i(von))
echo "gm3_ns = $&gm3_ns"
alter vi3p ac = 0
alter vi3n ac = 0

* junctions against pseudo-resistors: every p-side input moved together near dc
alter vi1p ac = 1
alter vi2p ac = 1
alter vi3p ac = 1
ac lin 1 1e-9 1e-9
let junction_ratio = 1/real(v(bp)) - 1
echo "junction_ratio = $&junction_ratio"

* admittance from the bulk node to ground over the divider's, every input
* driven differentially at 150 Hz. At tt this is the capacitance share that a
* conductance from the bulk node to ground must match.
alter vi1n ac = -1
alter vi2n ac = -1
alter vi3n ac = -1
ac lin 1 150 150
let bulk_share = real(1/v(bp) - 1)
echo "bulk_share = $&bulk_share"
alter vi1p ac = 0
alter vi2p ac = 0
alter vi3p ac = 0
alter vi1n ac = 0
alter vi2n ac = 0
alter vi3n ac = 0

* differential output conductance and capacitance, per side
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 10 10
let gout_ns = 1e9*real(i(von)-i(vop))/2
let cout_pf = 1e12*imag(i(von)-i(vop))/2/(2*pi*10)
let dc_gain_db = 20*log10($gm1_ns/gout_ns)
echo "gout_ns = $&gout_ns"
echo "cout_pf = $&cout_pf"
echo "dc_gain_db = $&dc_gain_db"
alter vop ac = 0
alter von ac = 0

* bulk node capacitance with every input at ac ground
alter ibulk ac = 1
ac lin 1 100 100
let bulk_pf = 1e12*imag(1/v(bp))/(2*pi*100)
echo "bulk_pf = $&bulk_pf"
set bulk_pf = $&bulk_pf
alter ibulk ac = 0

* capacitance of a heavy and a light input to ground beside the divider: the
* input's whole capacitance less its path through the divider, which the
* divider's own gain gives
alter vi1p ac = 1
ac lin 1 100 100
let share = real(v(bp))
let port_heavy_pf = 1e12*imag(-i(vi1p))/(2*pi*100) - share*(1 - share)*$bulk_pf
echo "port_heavy_pf = $&port_heavy_pf"
alter vi1p ac = 0
alter vi2p ac = 1
ac lin 1 100 100
let share = real(v(bp))
let port_light_pf = 1e12*imag(-i(vi2p))/(2*pi*100) - share*(1 - share)*$bulk_pf
echo "port_light_pf = $&port_light_pf"
alter vi2p ac = 0

* supply current from a transient
tran 100u 2m
meas tran isup avg i(vsup) from=1m to=2m
let supply_na = -1e9*isup
echo "supply_na = $&supply_na"
.endc
.end
