.subckt midrail vcm vdd vss

* diode stack, each device in its own well with its bulk on its source
xupper vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ wide enough to hold the otas' well junctions at ss 70 C
xlower vss vss vcm vcm sky130_fd_pr__pfet_01v8_lvt w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ equal to xupper so vcm sits at vdd/2

.ends midrail
