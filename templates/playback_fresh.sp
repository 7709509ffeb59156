* ----------------------------------------------------------------------------
* playback_fresh.sp    Fresh holding resistance at fixed forced offsets
* ----------------------------------------------------------------------------
*
* Each quiet state has an unforced copy for its held level and one copy per
* chord point with its output forced to rail plus or minus a share of the
* supply. One operating point gives every current.

* Models and cells
{{models}}

* Supply and header supply probe
Vdd   vdd  0  {{vdd}}
Vpar  par  0  {vdd}

* Cell copies
{{copies}}

.control
set num_threads=1

* Levels and forced currents
op
echo "OVX param vdd=$&v(par)"
{{levels}}
echo "OVX progress op"

echo "OVX done"
.endc
.end
