* furl_hpf thd: 10 mVpp at 50 Hz, 45 periods to settle, distortion over the last four
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 dc 0 ac 1 sin(0 5m 50)
.control
set num_threads=1
ac dec 200 0.01 1k
meas ac gain_db find vdb(out) at=100
let edge = gain_db - 3
meas ac fc_hz when vdb(out)=edge
* Starting the sine at minus the high-pass's phase leaves no linear exponential to settle.
let phase = -180 / pi * atan(fc_hz / 50)
alter @vin[sin] = [ 0 5m 50 0 0 $&phase ]
* The follower still rectifies the sine and lifts out by about 0.3 mV with 1/(2 pi fc), 0.21 s at the
* slowest corner, so the window starts after about four of those. The study "Cheaper CI decks" holds this deck,
* 100 points a period, against the sixty-period deck at 400 points a period.
tran 200u 0.9 0 200u
wrdata thd.txt v(in) v(out)
.endc
.end
