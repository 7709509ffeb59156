* ----------------------------------------------------------------------------
* hold_step.sp    Current step into an output at its held level
* ----------------------------------------------------------------------------
*
* A second way to the small-signal holding resistance: the settled voltage
* change of the quiet output under a small current step, R = dV / dI.

* Models and cells
{{models}}

* Supply and cell
Vdd    vdd  0  {{vdd}}
{{instance}}

* Current step into the output
Istep  0  y  pwl(0 0 {{start}} 0 {{rise}} {{current}})

.control
set num_threads=1

tran {{tstep}} {{stop}} 0 {{tmax}}
meas tran vbefore find v(y) at={{before}}
meas tran vafter  find v(y) at={{stop}}
echo "OVX step before=$&vbefore after=$&vafter"

echo "OVX done"
.endc
.end
