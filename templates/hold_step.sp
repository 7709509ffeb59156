* ----------------------------------------------------------------------------
* hold_step.sp    Current step into an output at its held level
* ----------------------------------------------------------------------------
*
* A second way to the small-signal holding resistance and output capacitance:
* the settled voltage change of the quiet output under a small current step,
* R = dV / dI, and the time to 63.2 % of that change, R C.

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
let v63 = vbefore + 0.632 * (vafter - vbefore)
meas tran t63 when v(y)=$&v63 cross=1
echo "OVX step before=$&vbefore after=$&vafter t63=$&t63"

echo "OVX done"
.endc
.end
