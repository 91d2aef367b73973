unfloat-audit calibration, the two ideal RC circuits of Lab 03 Part 1
vin in 0 PULSE(0 @vhigh @delay @edge @edge 200n 400n)
r1 in tap @r1
r2 tap 0 @r2
c1 tap 0 @c1
r3 in rc @r3
c3 rc 0 @c3
.options reltol=@reltol
.control
set num_threads=1
set numdgt=12
tran 1p 160n 0 1p
meas tran input_mid when v(in)=@vmid rise=1
meas tran divider_final find v(tap) at=150n
meas tran rc_final find v(rc) at=150n
let divider_cross = @fraction * divider_final
let rc_cross = @fraction * rc_final
meas tran divider_cross_time when v(tap)=$&divider_cross rise=1
meas tran rc_cross_time when v(rc)=$&rc_cross rise=1
.endc
.end
