* furl_hpf ecg: CENELEC triangles of 0.4 and 6.4 mV in turn, 2 ms rise, 13 ms fall, one a second
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 pwl(0 0 0.5 0 0.502 0.4m 0.515 0 1.5 0 1.502 6.4m 1.515 0 2 0) r=0
.control
set num_threads=1
* Steps of 1 ms: each corner of the triangles is a breakpoint, where ngspice puts a point.
tran 1m 4 0 1m
wrdata ecg.txt v(in) v(out)
.endc
.end
