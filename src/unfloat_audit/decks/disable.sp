unfloat-audit @cell disable bench, @corner, @variant netlist
@library
.include "@netlist"
.temp @temperature
.param vdd=@vdd t0=@start @waveform_parameters
.param data_level=0 enable_from=0 enable_to=0 pull_level=0 hold_until=@start
@extra
vdd vdd 0 {vdd}
vss vss 0 0
vdata in_data 0 {data_level}
venable in_enable 0 pwl(@enable_edge)
vpull pull 0 {pull_level}
xdut @ports @cell
cload out 0 @load
rpull out pull @resistance
xtail @tail_ports @cell
ctail tail 0 @load
rtail tail pull @resistance
bhold tail hold i = @hold_conductance * v(hold_gate) * (v(tail) - v(hold))
vhold hold 0 0
vhold_gate hold_gate 0 pwl(0 1 {hold_until} 1 {hold_until+@hold_fall} 0)
hsense sense 0 vhold 1
vthreshold threshold 0 0
vgrid grid 0 pwl(@grid)
.options reltol=@reltol vntol=1e-9 gmin=1e-15
.control
set num_threads=1
set numdgt=12
@body
.endc
.end
