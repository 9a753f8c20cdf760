v {xschem version=3.4.7 file_version=1.2 * furl_hpf (written by furl build)}
G {}
K {type=subcircuit
format="@name @pinlist furl_hpf"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -40 -80 80 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ref dir=out}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {in} -75 -4 0 0 0.2 0.2 {}
T {out} 75 -4 0 1 0.2 0.2 {}
T {ref} 75 16 0 1 0.2 0.2 {}
T {vcm} -75 16 0 0 0.2 0.2 {}
T {ibias} -75 36 0 0 0.2 0.2 {}
T {vdd} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 67 0 0 0.2 0.2 {hcenter=true}
T {furl_hpf} 0 6 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 22 0 0 0.2 0.2 {hcenter=true}
