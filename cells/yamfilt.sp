.subckt yamfilt inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd vss
xcore inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm cm1 cm1 cm2 cm2 cm3 cm3 vdd vss yamfilt_core
.ends yamfilt

.subckt yamfilt_core inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd vss

* ladder: v1 on ota1, vl on ota2, v3 (the output) on ota3
xota1 v1n v1p inp inn vln vlp v1p v1n bp1 bn1 cmo1 cmi1 vcm ib1 vdd vss ota
xota2 v1p v1n outn outp inp inn vlp vln bp2 bn2 cmo2 cmi2 vcm ib2 vdd vss ota
xota3 vlp vln outn outp inn inp outp outn bp3 bn3 cmo3 cmi3 vcm ib3 vdd vss ota
xladder v1p v1n vlp vln outp outn ladder

* bias and mid-rail
xbias iref trim4 trim3 trim2 trim1 trim0 ib1 ib2 ib3 vdd vss bias
xmid vcm vdd vss midrail

* n-wells to the substrate, areas estimated from the schematic: the input wells as on the ota bench,
* 250 um2 for the input-side well of each pseudo-resistor, 55 um2 for each cmfb sense well, and on
* vcm the degeneration, replica and cmfb reference wells of three otas and the mid-rail's lower well
dw1p vss bp1 sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40
dw1n vss bn1 sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40
dw2p vss bp2 sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40
dw2n vss bn2 sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40
dw3p vss bp3 sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40
dw3n vss bn3 sky130_fd_pr__model__parasitic__diode_ps2nw area=100 pj=40
dwv1p vss v1p sky130_fd_pr__model__parasitic__diode_ps2nw area=1055 pj=360
dwv1n vss v1n sky130_fd_pr__model__parasitic__diode_ps2nw area=1055 pj=360
dwvlp vss vlp sky130_fd_pr__model__parasitic__diode_ps2nw area=805 pj=290
dwvln vss vln sky130_fd_pr__model__parasitic__diode_ps2nw area=805 pj=290
dwop vss outp sky130_fd_pr__model__parasitic__diode_ps2nw area=555 pj=220
dwon vss outn sky130_fd_pr__model__parasitic__diode_ps2nw area=555 pj=220
dwip vss inp sky130_fd_pr__model__parasitic__diode_ps2nw area=750 pj=210
dwin vss inn sky130_fd_pr__model__parasitic__diode_ps2nw area=750 pj=210
dwcm vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=2070 pj=770

* estimated wire loads
cwv1p v1p vss 60f
cwv1n v1n vss 60f
cwvlp vlp vss 60f
cwvln vln vss 60f
cwop outp vss 80f
cwon outn vss 80f
cwip inp vss 40f
cwin inn vss 40f
cwb1p bp1 vss 10f
cwb1n bn1 vss 10f
cwb2p bp2 vss 10f
cwb2n bn2 vss 10f
cwb3p bp3 vss 10f
cwb3n bn3 vss 10f
.ends yamfilt_core
