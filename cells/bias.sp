.subckt bias iref trim4 trim3 trim2 trim1 trim0 ib1 ib2 ib3 vdd vss

* reference, 31/0.6 lsb units
xref0 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit; every dac device repeats it, so narrow-width terms cancel
xref1 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref2 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref3 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref4 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref5 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref6 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref7 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref8 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref9 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref10 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref11 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref12 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref13 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref14 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref15 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref16 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref17 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref18 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref19 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref20 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref21 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref22 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref23 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref24 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref25 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref26 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref27 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref28 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref29 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref30 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref31 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref32 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref33 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref34 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref35 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref36 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref37 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref38 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref39 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref40 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref41 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref42 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref43 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref44 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref45 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref46 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref47 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref48 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xref49 dref g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xrefodd dref g1 vss vss sky130_fd_pr__nfet_01v8 w=11.6667 l=2 as=3.3833 ad=3.3833 ps=23.9133 pd=23.9133 $ 5/3 unit completes 31/0.6 units
xrefsw iref vdd dref vss sky130_fd_pr__nfet_01v8_lvt w=51.6667 l=20 as=14.9833 ad=14.9833 ps=103.913 pd=103.913 $ always on, density and drop of the bit switches

* fixed branch, 0.7 iref
xfix0 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix1 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix2 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix3 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix4 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix5 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix6 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix7 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix8 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix9 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix10 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix11 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix12 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix13 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix14 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix15 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix16 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix17 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix18 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix19 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix20 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix21 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix22 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix23 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix24 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix25 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix26 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix27 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix28 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix29 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix30 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix31 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix32 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix33 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfix34 dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xfixodd dfix g1 vss vss sky130_fd_pr__nfet_01v8 w=8.1667 l=2 as=2.3683 ad=2.3683 ps=16.9133 pd=16.9133 $ 7/6 unit completes 0.7 x 31/0.6 units
xfixsw s vdd dfix vss sky130_fd_pr__nfet_01v8_lvt w=36.1667 l=20 as=10.4883 ad=10.4883 ps=72.9133 pd=72.9133 $ always on, density of the bit switches

* bit 0
xbit0_0 d0 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xsw0 s trim0 d0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um a unit: 3 mV at ss 0 C, 0.05 lsb of leakage at ff 70 C

* bit 1
xbit1_0 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit1_1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xsw1 s trim1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 um a unit

* bit 2
xbit2_0 d2 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit2_1 d2 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit2_2 d2 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit2_3 d2 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xsw2 s trim2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 um a unit

* bit 3
xbit3_0 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit3_1 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit3_2 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit3_3 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit3_4 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit3_5 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit3_6 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit3_7 d3 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xsw3 s trim3 d3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 1 um a unit

* bit 4
xbit4_0 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_1 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_2 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_3 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_4 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_5 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_6 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_7 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_8 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_9 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_10 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_11 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_12 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_13 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_14 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xbit4_15 d4 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ lsb unit
xsw4 s trim4 d4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1 um a unit

* summing load, a copy of the ota's ib load so that s sits near the ib pins'
* voltage (about 8 mV above them, since ib1 is 1.26 idac); change it together with the ota
xsum0t s s us0 vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=16.704 ad=16.704 ps=115.78 pd=115.78 $ ota ib load unit, top
xsum0b us0 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=5.568 ad=5.568 ps=38.98 pd=38.98 $ ota ib load unit, bottom
xsum1t s s us1 vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=16.704 ad=16.704 ps=115.78 pd=115.78 $ ota ib load unit, top
xsum1b us1 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=5.568 ad=5.568 ps=38.98 pd=38.98 $ ota ib load unit, bottom
xsum2t s s us2 vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=16.704 ad=16.704 ps=115.78 pd=115.78 $ ota ib load unit, top
xsum2b us2 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=5.568 ad=5.568 ps=38.98 pd=38.98 $ ota ib load unit, bottom
xsum3t s s us3 vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=16.704 ad=16.704 ps=115.78 pd=115.78 $ ota ib load unit, top
xsum3b us3 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=5.568 ad=5.568 ps=38.98 pd=38.98 $ ota ib load unit, bottom

* half copy into the output mirror
xcopy0t m s uc0 vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=16.704 ad=16.704 ps=115.78 pd=115.78 $ two load units carry idac/2
xcopy0b uc0 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=5.568 ad=5.568 ps=38.98 pd=38.98 $ two load units carry idac/2
xcopy1t m s uc1 vdd sky130_fd_pr__pfet_01v8_lvt w=57.6 l=8 as=16.704 ad=16.704 ps=115.78 pd=115.78 $ two load units carry idac/2
xcopy1b uc1 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=8 as=5.568 ad=5.568 ps=38.98 pd=38.98 $ two load units carry idac/2

* output mirror
xmirror m g2 vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 as=14.5 ad=14.5 ps=100.58 pd=100.58 $ idac/2; 50 um keeps narrow-width terms under 0.2 %
xout1_0 ib1 g2 vss vss sky130_fd_pr__nfet_01v8 w=63 l=4 as=18.27 ad=18.27 ps=126.58 pd=126.58 $ ib1 = 1.26 idac puts mid code near 150 Hz at tt on the extracted ota (148 Hz; 126 Hz at 1.06 idac)
xout1_1 ib1 g2 vss vss sky130_fd_pr__nfet_01v8 w=63 l=4 as=18.27 ad=18.27 ps=126.58 pd=126.58 $ as xout1_0
xout2_0 ib2 g2 vss vss sky130_fd_pr__nfet_01v8 w=64.9 l=4 as=18.82 ad=18.82 ps=130.38 pd=130.38 $ ib2/ib1 = 1.03 from the ladder synthesis
xout2_1 ib2 g2 vss vss sky130_fd_pr__nfet_01v8 w=64.9 l=4 as=18.82 ad=18.82 ps=130.38 pd=130.38 $ ib2/ib1 = 1.03 from the ladder synthesis
xout3 ib3 g2 vss vss sky130_fd_pr__nfet_01v8 w=62.7 l=4 as=18.18 ad=18.18 ps=125.98 pd=125.98 $ ib3/ib1 = 0.4996 from the ladder synthesis

* reference drain held at s
* The comparators have no tail, so they work with their inputs near either
* rail. Each output is anchored by a weak diode so that Newton iteration finds
* the operating point, and the kick device turns g1 on when iref rises with the
* dac off, the one other state that the loop could rest in.
xami ad iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half a nanoamp at the pin level, sets the bandwidth with xca
xadi g1 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.04 l=12 as=0.3016 ad=0.3016 ps=2.66 pd=2.66 $ 4 % wider than xami, cancels the anchor current
xan1 ad ad vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ keeps xami saturated if the pins collapse
xan2 g1 ad vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xan1
xad g1 g1 wad vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ anchor, a few percent of the comparator current, two in series
xad2 wad g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xad; 0.42 um wide devices of this length fail the ss model check
xkicka vdd iref g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ thick oxide, picoamps while iref sits at the pin level
xca iref g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ miller capacitor, 1.9 pF

* mirror drain held at s
xcmi cd m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a nanoamp at the pin level
xcdi g2 s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xcmi
xcn1 cd cd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ keeps xcmi saturated if the pins collapse
xcn2 g2 cd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xcn1
xcd g2 g2 wcd vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ anchor, a few percent of the comparator current, two in series
xcd2 wcd g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xcd
xkickc vdd m g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ turns g2 on when m rises with the mirror off
xcc m g2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ miller capacitor, 3.3 pF

.ends bias
