* ----------------------------------------------------------------------------
* hold.sp    Holding session: levels, DC current curves, output capacitance
* ----------------------------------------------------------------------------
*
* Every forced output follows one swept control voltage on node sw, so one
* .dc analysis gives every current curve of the preset.

* Models and cells
{{models}}

* Supply and swept control
Vdd  vdd  0  {{vdd}}
Vsw  sw   0  0

* Cell copies
{{instances}}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Held levels
op
{{levels}}
echo "OVX progress op"

* Current curves
dc Vsw 0 {{span}} {{step}}
wrdata {{curves}} {{currents}}
echo "OVX progress dc"

* Output capacitance
ac lin 1 {{freq}} {{freq}}
{{capacitances}}
echo "OVX progress ac"

echo "OVX done"
.endc
.end
