* ----------------------------------------------------------------------------
* char_pincap.sp    Input pin capacitance as charge over swing
* ----------------------------------------------------------------------------
* Rendered by ovnix char. Every input has its own instance, ramp source and
* small load. The source current is integrated over the rising and the
* falling ramp.

{{models}}
Vdd vdd 0 {{vdd}}
{{instances}}

.control
set num_threads=1
tran {{tmax}} {{stop}} 0 {{tmax}}
{{measures}}
echo "OVX progress 1"
echo "OVX done"
.endc
.end
