* furl_cm_opamp, hand netlist of the schematic-level design: telescopic OTA in weak inversion
.subckt furl_cm_opamp inp inn vcm ibias vdd vss

* bias diode and tail
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMB2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMB3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMB4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMB5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMB6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMB7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT7 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT8 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMT9 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72

* input pair
XM1_0 xl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72
XM1_1 xl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72
XM1_2 xl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72
XM1_3 xl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72
XM2_0 xr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72
XM2_1 xr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72
XM2_2 xr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72
XM2_3 xr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=3.6 as=3.6 pd=20.72 ps=20.72

* nmos cascodes
XM1C_0 g cn xl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.8 as=1.8 pd=10.72 ps=10.72
XM1C_1 g cn xl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.8 as=1.8 pd=10.72 ps=10.72
XM2C_0 vcm cn xr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.8 as=1.8 pd=10.72 ps=10.72
XM2C_1 vcm cn xr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.8 as=1.8 pd=10.72 ps=10.72

* pmos load
* Each side is a string of four long gates under four wide ones on the same gate line. The wide gates
* carry the same current at 1/400 of the density, so they hold the string's drain 0.22 to 0.28 V below
* vdd at every corner and act as its cascode, with no bias branch.
XMP3B_0 s3a g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP3B_1 s3b g s3a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP3B_2 s3c g s3b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP3B_3 c3 g s3c vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP4B_0 s4a g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP4B_1 s4b g s4a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP4B_2 s4c g s4b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP4B_3 c4 g s4c vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=1.08 as=1.08 pd=6.72 ps=6.72
XMP3T_0 g g c3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
XMP3T_1 g g c3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
XMP3T_2 g g c3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
XMP3T_3 g g c3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
XMP4T_0 vcm g c4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
XMP4T_1 vcm g c4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
XMP4T_2 vcm g c4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
XMP4T_3 vcm g c4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.8 as=1.8 pd=10.72 ps=10.72

* nmos cascode gate
* A copy of the load current runs into a small nfet diode that stands on the tail, so cn follows the
* input common mode and the pair keeps 0.19 to 0.24 V across it from 0.4 to 0.7 V in.
XMPS_0 pa g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.216 as=0.216 pd=1.92 ps=1.92
XMPS_1 cn g pa vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=20 ad=0.216 as=0.216 pd=1.92 ps=1.92
XMND cn cn tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.216 as=0.216 pd=1.92 ps=1.92

* compensation
* The MiM returns to vss through two bias units with no voltage across them. Their conductance follows
* the bias current over temperature, and the zero it makes offsets the replica follower's pole.
XMR0 z ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XMR1 z ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.36 as=0.36 pd=2.72 ps=2.72
XCC0 z vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC1 z vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends furl_cm_opamp
