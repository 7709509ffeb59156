* ----------------------------------------------------------------------------
* char_pincap.sp    Pin capacitance as charge over swing
* ----------------------------------------------------------------------------
* Rendered by ovnix char and ovnix pincap. Every swinging pin, an input or
* an open three-state output, has its own instance and ramp source, and
* every other output a small load. The source current is integrated over
* the rising and the falling ramp.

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
