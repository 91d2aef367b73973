unfloat-audit @cell admittance bench, @corner, @variant netlist
@library
.include "@netlist"
.temp @temperature
.param vdd=@vdd
.param data_level=0 enable_level=0 out_level=0 data_ac=0 enable_ac=0 out_ac=0
@extra
vdd vdd 0 {vdd}
vss vss 0 0
vdata in_data 0 dc {data_level} ac {data_ac}
venable in_enable 0 dc {enable_level} ac {enable_ac}
vout force 0 dc {out_level} ac {out_ac}
rforce force out 1
xdut @ports @cell
.options reltol=@reltol
.control
set num_threads=1
@body
.endc
.end
