unfloat-audit @cell capacitance bench, @corner, @variant netlist
@library
.include "@netlist"
.temp @temperature
.param vdd=@vdd ramp=1n hold=1n
.param data_low=0 data_high=0 enable_low=0 enable_high=0 out_low=0 out_high=0
@extra
vdd vdd 0 {vdd}
vss vss 0 0
vdata in_data 0 pwl(0 {data_low} 1n {data_low} {1n+ramp} {data_high} {1n+ramp+hold} {data_high} {1n+2*ramp+hold} {data_low})
venable in_enable 0 pwl(0 {enable_low} 1n {enable_low} {1n+ramp} {enable_high} {1n+ramp+hold} {enable_high} {1n+2*ramp+hold} {enable_low})
vout force 0 pwl(0 {out_low} 1n {out_low} {1n+ramp} {out_high} {1n+ramp+hold} {out_high} {1n+2*ramp+hold} {out_low})
rforce force out 1
xdut @ports @cell
.options reltol=@reltol
.control
set num_threads=1
@body
.endc
.end
