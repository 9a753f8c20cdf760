* Replica follower and its sink for the furl_cm_opamp benches, drawn as in the channel
.subckt cmamp_replica vcm sense isink vdd vss

* sixteen high-pass follower units
xf0 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf1 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf2 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf3 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf4 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf5 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf6 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf7 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf8 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf9 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf10 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf11 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf12 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf13 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf14 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72
xf15 vdd vcm sense vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.36 as=0.36 pd=2.72 ps=2.72

* The sink is a 2R branch of the divider (two W/L 1.4/11.4 units in series). A like pair as a diode
* stands in for the ladder's gate line, fed with the branch current four stages before the tap.
xsa sense isink mid vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.4 ad=0.504 as=0.504 pd=3.52 ps=3.52
xsb mid isink vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.4 ad=0.504 as=0.504 pd=3.52 ps=3.52
xda isink isink dmid vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.4 ad=0.504 as=0.504 pd=3.52 ps=3.52
xdb dmid isink vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.4 ad=0.504 as=0.504 pd=3.52 ps=3.52
.ends cmamp_replica
