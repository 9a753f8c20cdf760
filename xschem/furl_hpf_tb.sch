v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_hpf at tt 27 C: fc and the gain at 100 Hz, ideal sources as in the ac bench} -560 -400 0 0 0.4 0.4 {}
T {run from the project's root after make views:
xschem --rcfile xschem/xschemrc xschem/furl_hpf_tb.sch} -560 -350 0 0 0.25 0.25 {}
N -100 0 -140 0 {lab=in}
N -100 20 -140 20 {lab=vcm}
N -100 40 -140 40 {lab=ibias}
N 100 0 140 0 {lab=out}
N 100 20 140 20 {lab=ref}
N 0 -60 0 -80 {lab=vdd}
N 0 100 0 120 {lab=GND}
C {furl_hpf.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -140 0 0 0 {name=p1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -140 20 0 0 {name=p2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -140 40 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 140 0 0 1 {name=p4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 140 20 0 1 {name=p5 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 0 -80 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -560 -200 0 0 {name=Vdd value=1.8 savecurrent=false}
C {devices/lab_pin.sym} -560 -230 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -560 -170 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -440 -200 0 0 {name=Vcm value=0.9 savecurrent=false}
C {devices/lab_pin.sym} -440 -230 0 1 {name=p8 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -440 -170 0 0 {name=l3 lab=GND}
C {devices/isource.sym} -320 -200 2 0 {name=Ibias value=10n}
C {devices/lab_pin.sym} -320 -230 0 1 {name=p9 sig_type=std_logic lab=ibias}
C {devices/gnd.sym} -320 -170 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -200 -200 0 0 {name=Vin value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -200 -230 0 1 {name=p10 sig_type=std_logic lab=in}
C {devices/gnd.sym} -200 -170 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} 260 -260 0 0 {name=MODELS only_toplevel=false value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file normalize [file dirname [xschem get schname]]/../build/spice/furl_hpf.spice]
)"}
C {devices/code_shown.sym} 260 -120 0 0 {name=ANALYSIS only_toplevel=false value=".option abstol=1e-16 gmin=1e-16 reltol=1e-5
.temp 27
.control
set num_threads=1
ac dec 200 0.01 1k
meas ac gain_db find vdb(out) at=100
let edge = gain_db - 3
meas ac fc_hz when vdb(out)=edge
print gain_db fc_hz
.endc"}
