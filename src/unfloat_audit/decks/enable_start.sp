unfloat-audit @cell enable start bench, @corner, @variant netlist
@library
.include "@netlist"
.temp @temperature
.param vdd=@vdd t0=@start @waveform_parameters
.param data_from=0 data_to=0 enable_from=0 enable_to=0 out_start=0
vdd vdd 0 {vdd}
vss vss 0 0
vdata in_data 0 pwl(@data_edge)
venable in_enable 0 pwl(@enable_edge)
xdut @ports @cell
cload out 0 @load
vpull pull 0 {out_start}
vpull_gate pull_gate 0 pwl(0 0 @pull_on 1 @pull_until 1 @pull_off 0)
bpull out pull i = @pull_conductance * v(pull_gate) * (v(out) - v(pull))
.options reltol=@reltol
.control
set num_threads=1
@body
.endc
.end
