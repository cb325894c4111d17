.subckt yamfilt inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd vss
xcore inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm cm1 cm1 cm2 cm2 cm3 cm3 vdd vss yamfilt_core
.ends yamfilt

.subckt yamfilt_core inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd vss

* ladder: v1 on ota1, vl on ota2, v3 (the output) on ota3, each ota beside its wells
xota1 v1n v1p inp inn vln vlp v1p v1n bp1 bn1 cmo1 cmi1 vcm ib1 vdd vss ota
xwells1 v1n v1p inp inn vln vlp v1p v1n bp1 bn1 cmo1 cmi1 vcm ib1 vdd vss ota_wells
xota2 v1p v1n outn outp inp inn vlp vln bp2 bn2 cmo2 cmi2 vcm ib2 vdd vss ota
xwells2 v1p v1n outn outp inp inn vlp vln bp2 bn2 cmo2 cmi2 vcm ib2 vdd vss ota_wells
xota3 vlp vln outn outp inn inp outp outn bp3 bn3 cmo3 cmi3 vcm ib3 vdd vss ota
xwells3 vlp vln outn outp inn inp outp outn bp3 bn3 cmo3 cmi3 vcm ib3 vdd vss ota_wells
xladder v1p v1n vlp vln outp outn ladder

* bias and mid-rail
xbias iref trim4 trim3 trim2 trim1 trim0 ib1 ib2 ib3 vdd vss bias
xmid vcm vdd vss midrail

* the mid-rail's lower well on vcm, estimated from its 20/20 um device
dwcm vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=500 pj=90

* estimated wire loads between the blocks
cwv1p v1p vss 60f
cwv1n v1n vss 60f
cwvlp vlp vss 60f
cwvln vln vss 60f
cwop outp vss 80f
cwon outn vss 80f
cwip inp vss 40f
cwin inn vss 40f
.ends yamfilt_core
