* ----------------------------------------------------------------------------
* playback.sp    Glitch on the transistor netlist and its playback model
* ----------------------------------------------------------------------------
*
* Each quiet state has a transistor copy and a playback copy, the measured
* I(v) curve to the held rail plus the measured output capacitance. Both
* take the same coupling and the same aggressor ramp.

* Models and cells
{{models}}

* Supply
Vdd  vdd  0  {{vdd}}

* Aggressors
{{aggressors}}

* Glitch copies
{{copies}}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Glitch transient
tran {{tstep}} {{stop}} 0 {{tmax}}
wrdata {{waves}} {{nodes}}
echo "OVX progress tran"

echo "OVX done"
.endc
.end
