unfloat-audit @cell disable bench, @corner, @variant netlist
@library
.include "@netlist"
.temp @temperature
.param vdd=@vdd t0=@start @waveform_parameters
.param data_level=0 enable_from=0 enable_to=0 pull_level=0
@extra
vdd vdd 0 {vdd}
vss vss 0 0
vdata in_data 0 {data_level}
venable in_enable 0 pwl(@enable_edge)
vpull pull 0 {pull_level}
xdut @ports @cell
cload out 0 @load
rpull out pull @resistance
vthreshold threshold 0 0
vgrid grid 0 pwl(@grid)
.control
set num_threads=1
set numdgt=12
option reltol=@reltol
@body
.endc
.end
