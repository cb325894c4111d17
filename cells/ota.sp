.subckt ota in1p in1n in2p in2n in3p in3n outp outn bp bn cmo cmi vcm ib vdd vss

* summing divider, 2:1:1 units of 2.47 pF
xcp1a bp in1p sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ top plate on the bulk node
xcp1b bp in1p sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ second heavy unit, 2:1:1 weights
xcp2 bp in2p sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ light unit, one quarter of the divider
xcp3 bp in3p sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ light unit, one quarter of the divider
xcn1a bn in1n sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ mirror of xcp1a on the n side
xcn1b bn in1n sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ mirror of xcp1b on the n side
xcn2 bn in2n sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ mirror of xcp2 on the n side
xcn3 bn in3n sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ mirror of xcp3 on the n side

* pseudo-resistors, one across every unit
xrp1a in1p bp pseudo
xrp1b in1p bp pseudo
xrp2 in2p bp pseudo
xrp3 in3p bp pseudo
xrn1a in1n bn pseudo
xrn1b in1n bn pseudo
xrn2 in2n bn pseudo
xrn3 in3n bn pseudo

* bias input and tails, 5 nA units of 19.2/8 under 57.6/8
xibt ib ib wib vdd sky130_fd_pr__pfet_01v8_lvt w=230.4 l=8 as=33.41 ad=33.41 ps=230.7 pd=230.7 $ four units, ib pin above 100 mV at ss 0 C
xibb wib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=76.8 l=8 as=11.14 ad=11.14 ps=77.09 pd=77.09 $ w/l 2.4 a unit keeps 4 ut of vsg at ff 70 C
xt1t s1 ib wt1 vdd sky130_fd_pr__pfet_01v8_lvt w=172.8 l=8 as=25.06 ad=25.06 ps=173.1 pd=173.1 $ three units, 15 nA a side
xt1b wt1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89 $ same units as the ib diode
xt2t s2 ib wt2 vdd sky130_fd_pr__pfet_01v8_lvt w=172.8 l=8 as=25.06 ad=25.06 ps=173.1 pd=173.1 $ three units, 15 nA a side
xt2b wt2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89 $ same units as the ib diode

* gate bias, replica of the pair held 4.5 ut above its drain diode
xrst sr ib wrs vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89 $ one unit
xrsb wrs ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=2.784 ad=2.784 ps=19.49 pd=19.49 $ bias unit bottom, as in the ib diode
xvbt vb ib wvb vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89 $ one unit, load of the gate node
xvbb wvb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=2.784 ad=2.784 ps=19.49 pd=19.49 $ bias unit bottom, as in the ib diode
xr dr vb sr vcm sky130_fd_pr__pfet_01v8 w=23.1 l=0.15 nf=42 as=3.349 ad=3.349 ps=35.28 pd=35.28 $ a third of the pair at a third of its current
xrdt dr dr wrd vss sky130_fd_pr__nfet_01v8_lvt w=117 l=4 as=16.96 ad=16.96 ps=117.3 pd=117.3 $ one unit of the pair's drain diode
xrdb wrd dr vss vss sky130_fd_pr__nfet_01v8_lvt w=39 l=4 as=5.655 ad=5.655 ps=39.29 pd=39.29 $ diode unit bottom, as in the pair's drain diodes
xna vb sr vss vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=9 as=0.3915 ad=0.3915 ps=2.99 pd=2.99 $ w/l a 24th of the diode unit sets the pair's vds near 4.5 ut
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ dominant pole of the gate loop

* bulk-driven pair and triode degeneration
xm1 d1 vb s1 bp sky130_fd_pr__pfet_01v8 w=69.3 l=0.15 nf=126 as=10.05 ad=10.05 ps=105.8 pd=105.8 $ 0.55 um fingers carry the most per um at ss 0 C
xm2 d2 vb s2 bn sky130_fd_pr__pfet_01v8 w=69.3 l=0.15 nf=126 as=10.05 ad=10.05 ps=105.8 pd=105.8 $ width sets vb above 4 ut at ss 0 C
xg1 mid vb s1 vcm sky130_fd_pr__pfet_01v8 w=138.6 l=0.15 nf=252 as=20.1 ad=20.1 ps=211.7 pd=211.7 $ twice the pair, well on vcm off the bulk node
xg2 mid vb s2 vcm sky130_fd_pr__pfet_01v8 w=138.6 l=0.15 nf=252 as=20.1 ad=20.1 ps=211.7 pd=211.7 $ twice the pair, well on vcm off the bulk node

* nmos diodes, 5 nA units of 39/4 under 117/4
xn1t d1 d1 wn1 vss sky130_fd_pr__nfet_01v8_lvt w=351 l=4 as=50.89 ad=50.89 ps=351.3 pd=351.3 $ three units
xn1b wn1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=117 l=4 as=16.96 ad=16.96 ps=117.3 pd=117.3 $ w/l 7.3 a unit, 4 ut at ff 70 C and the pair's vds at ss 0 C
xn2t d2 d2 wn2 vss sky130_fd_pr__nfet_01v8_lvt w=351 l=4 as=50.89 ad=50.89 ps=351.3 pd=351.3 $ three units
xn2b wn2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=117 l=4 as=16.96 ad=16.96 ps=117.3 pd=117.3 $ w/l 7.3 a unit, 4 ut at ff 70 C and the pair's vds at ss 0 C

* copies into the pmos diodes
xq1t p1 d1 wq1 vss sky130_fd_pr__nfet_01v8_lvt w=118.8 l=4 as=17.23 ad=17.23 ps=119.1 pd=119.1 $ top a third of the bottom leaves the copy more vds under p1 at ss 0 C
xq1b wq1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=356.4 l=4 as=51.68 ad=51.68 ps=356.7 pd=356.7 $ same composite w/l as the diode
xq2t p2 d2 wq2 vss sky130_fd_pr__nfet_01v8_lvt w=118.8 l=4 as=17.23 ad=17.23 ps=119.1 pd=119.1 $ top a third of the bottom leaves the copy more vds under p2 at ss 0 C
xq2b wq2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=356.4 l=4 as=51.68 ad=51.68 ps=356.7 pd=356.7 $ same composite w/l as the diode

* pmos diodes
xp1t p1 p1 wp1 vdd sky130_fd_pr__pfet_01v8_lvt w=172.8 l=8 as=25.06 ad=25.06 ps=173.1 pd=173.1 $ three bias units
xp1b wp1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89 $ same units as the ib diode
xp2t p2 p2 wp2 vdd sky130_fd_pr__pfet_01v8_lvt w=172.8 l=8 as=25.06 ad=25.06 ps=173.1 pd=173.1 $ three bias units
xp2b wp2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=8.352 ad=8.352 ps=57.89 pd=57.89 $ same units as the ib diode

* output sinks
xspt outp d1 wsp vss sky130_fd_pr__nfet_01v8_lvt w=675 l=1.5 m=2 mult=2 as=97.88 ad=97.88 ps=675.3 pd=675.3 $ top 37 times the bottom for output resistance
xspb wsp d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=98 l=4 as=14.21 ad=14.21 ps=98.29 pd=98.29 $ three units, trimmed to copy the diode at 27 C
xsnt outn d2 wsn vss sky130_fd_pr__nfet_01v8_lvt w=675 l=1.5 m=2 mult=2 as=97.88 ad=97.88 ps=675.3 pd=675.3 $ top 37 times the bottom for output resistance
xsnb wsn d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=98 l=4 as=14.21 ad=14.21 ps=98.29 pd=98.29 $ three units, trimmed to copy the diode at 27 C

* output sources
xopt outp p2 wop vdd sky130_fd_pr__pfet_01v8_lvt w=317.4 l=8 as=46.02 ad=46.02 ps=317.7 pd=317.7 $ top 6 times the bottom at l=8 loses less current near vdd at ff 70 C
xopb wop p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52.9 l=8 as=7.67 ad=7.67 ps=53.19 pd=53.19 $ three units, trimmed to copy the diode at 27 C
xont outn p1 won vdd sky130_fd_pr__pfet_01v8_lvt w=317.4 l=8 as=46.02 ad=46.02 ps=317.7 pd=317.7 $ top 6 times the bottom at l=8 loses less current near vdd at ff 70 C
xonb won p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52.9 l=8 as=7.67 ad=7.67 ps=53.19 pd=53.19 $ three units, trimmed to copy the diode at 27 C

* fixed sources
xfpt outp ib wfp vdd sky130_fd_pr__pfet_01v8_lvt w=105.6 l=8 as=15.31 ad=15.31 ps=105.9 pd=105.9 $ one unit with the output top, same ratio and length
xfpb wfp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=8 as=2.552 ad=2.552 ps=17.89 pd=17.89 $ bottom sized so the copy matches its diode at 27 C
xfnt outn ib wfn vdd sky130_fd_pr__pfet_01v8_lvt w=105.6 l=8 as=15.31 ad=15.31 ps=105.9 pd=105.9 $ one unit with the output top, same ratio and length
xfnb wfn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=8 as=2.552 ad=2.552 ps=17.89 pd=17.89 $ bottom sized so the copy matches its diode at 27 C

* cmfb sinks
xkpt outp cmi wkp vss sky130_fd_pr__nfet_01v8_lvt w=450 l=1.5 as=65.25 ad=65.25 ps=450.3 pd=450.3 $ one unit with the output top
xkpb wkp cmi vss vss sky130_fd_pr__nfet_01v8_lvt w=32.7 l=4 as=4.742 ad=4.742 ps=32.99 pd=32.99 $ bottom sized so the copy matches its diode at 27 C
xknt outn cmi wkn vss sky130_fd_pr__nfet_01v8_lvt w=450 l=1.5 as=65.25 ad=65.25 ps=450.3 pd=450.3 $ one unit with the output top
xknb wkn cmi vss vss sky130_fd_pr__nfet_01v8_lvt w=32.7 l=4 as=4.742 ad=4.742 ps=32.99 pd=32.99 $ bottom sized so the copy matches its diode at 27 C

* cmfb, bulk-driven difference pairs
xtat ta ib wta vdd sky130_fd_pr__pfet_01v8_lvt w=230.4 l=8 as=33.41 ad=33.41 ps=230.7 pd=230.7 $ four units a pair, so the sense pair runs at the main pair's density
xtab wta ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=76.8 l=8 as=11.14 ad=11.14 ps=77.09 pd=77.09 $ bias unit bottoms, four of them
xtct tc ib wtc vdd sky130_fd_pr__pfet_01v8_lvt w=230.4 l=8 as=33.41 ad=33.41 ps=230.7 pd=230.7 $ four units a pair, so the sense pair runs at the main pair's density
xtcb wtc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=76.8 l=8 as=11.14 ad=11.14 ps=77.09 pd=77.09 $ bias unit bottoms, four of them
xda cx vb ta outp sky130_fd_pr__pfet_01v8 w=46.2 l=0.15 nf=84 as=6.699 ad=6.699 ps=70.56 pd=70.56 $ two thirds of the pair at two thirds of its current, vt sigma 2.2 mV, 7.7 mV at the well
xdb cmo vb ta vcm sky130_fd_pr__pfet_01v8 w=46.2 l=0.15 nf=84 as=6.699 ad=6.699 ps=70.56 pd=70.56 $ two thirds of the pair at two thirds of its current, vt sigma 2.2 mV, 7.7 mV at the well
xdc cx vb tc outn sky130_fd_pr__pfet_01v8 w=46.2 l=0.15 nf=84 as=6.699 ad=6.699 ps=70.56 pd=70.56 $ two thirds of the pair at two thirds of its current, vt sigma 2.2 mV, 7.7 mV at the well
xdd cmo vb tc vcm sky130_fd_pr__pfet_01v8 w=46.2 l=0.15 nf=84 as=6.699 ad=6.699 ps=70.56 pd=70.56 $ two thirds of the pair at two thirds of its current, vt sigma 2.2 mV, 7.7 mV at the well
xcxt cx cx wcx vss sky130_fd_pr__nfet_01v8_lvt w=468 l=4 as=67.86 ad=67.86 ps=468.3 pd=468.3 $ four diode units for the two sense halves
xcxb wcx cx vss vss sky130_fd_pr__nfet_01v8_lvt w=156 l=4 as=22.62 ad=22.62 ps=156.3 pd=156.3 $ four diode unit bottoms, as in the pair's drain diodes

* three quarters of the cmo current are sunk at a fixed level, so the one-unit diode and
* the sinks take the whole change of four units of sense current
xcot cmo cmo wco vss sky130_fd_pr__nfet_01v8_lvt w=117 l=4 as=16.96 ad=16.96 ps=117.3 pd=117.3 $ one diode unit, the sinks copy it one to one
xcob wco cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=39 l=4 as=5.655 ad=5.655 ps=39.29 pd=39.29 $ diode unit bottom, as in the pair's drain diodes
xcft cmo dr wcf vss sky130_fd_pr__nfet_01v8_lvt w=351 l=4 as=50.89 ad=50.89 ps=351.3 pd=351.3 $ three units from the replica diode
xcfb wcf dr vss vss sky130_fd_pr__nfet_01v8_lvt w=117 l=4 as=16.96 ad=16.96 ps=117.3 pd=117.3 $ three diode unit bottoms
.ends ota

.subckt pseudo a b
xa1 m1 a a a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ eight anti-parallel pairs in series keep each pair within 0.65 ut at 70 C for 150 mV across
xb1 a m1 m1 a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa1, same size
xa2 m2 m1 m1 a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ wells on the two ports, none inside the chain
xb2 m1 m2 m2 a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa2, same size
xa3 m3 m2 m2 a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ same size as xa1
xb3 m2 m3 m3 a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa3, same size
xa4 m4 m3 m3 a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ same size as xa1
xb4 m3 m4 m4 a sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa4, same size
xa5 m5 m4 m4 b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ 0.42/0.3 um fingers, the leakiest bin at ss 0 C for its rise to ff 70 C
xb5 m4 m5 m5 b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa5, same size
xa6 m6 m5 m5 b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ same size as xa1
xb6 m5 m6 m6 b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa6, same size
xa7 m7 m6 m6 b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ same size as xa1
xb7 m6 m7 m7 b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa7, same size
xa8 b m7 m7 b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ 176 fingers, twice the four-pair chain's, keep its conductance at ss 0 C
xb8 m7 b b b sky130_fd_pr__pfet_01v8 w=73.92 l=0.3 nf=176 as=10.72 ad=10.72 ps=124.96 pd=124.96 $ anti-parallel to xa8, same size
.ends pseudo
