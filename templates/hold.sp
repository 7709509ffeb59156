* ----------------------------------------------------------------------------
* hold.sp    Holding session: circuits loaded one after another
* ----------------------------------------------------------------------------
*
* Each circuit forces the outputs of its cell copies by sources that follow
* one swept control voltage on node sw, so one .dc analysis gives every
* current curve of the circuit.

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{{circuits}}
echo "OVX done"
.endc
.end
