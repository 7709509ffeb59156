* ----------------------------------------------------------------------------
* hold_circuit.sp    Cell copies of one holding circuit, number {{number}}
* ----------------------------------------------------------------------------

* Models and cells
{{models}}

* Supply, swept control and mid-supply bias
Vdd   vdd  0  {{vdd}}
Vsw   sw   0  0
Vmid  mid  0  {{mid}}

* Cell copies
{{instances}}
.end
