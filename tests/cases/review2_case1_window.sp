* ----------------------------------------------------------------------------
* review2_case1_window.sp    Delay window case of the second plan review
* ----------------------------------------------------------------------------
*
* sg13g2_nand3_1 at hot-slow, output falling after a 40 ps input, Cc 50 fF,
* Cg 2 fF, opposing aggressor of S = 1000 ps at nine alignments. Run from a
* folder holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b tests/cases/review2_case1_window.sp
* Result of 2026-12-20: quiet crossing 583 ps after the input, 90 % point
* 480 ps after the crossing, last crossing up to 913 ps later than quiet.
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
Vdd vdd 0 1.08
Va a 0 pwl(0 0 100p 0 166.7p 1.08)
Vb b 0 1.08
Vc c 0 1.08
X1 y a b c vdd 0 sg13g2_nand3_1
Cg y 0 2f
Cc y agg 50f
Vagg agg 0 pwl(0 0 1n 0 2.667n 1.08)
.control
set num_threads=1
* quiet aggressor
alter @vagg[pwl] = [ 0 0 20n 0 21n 0 ]
tran 1p 8n 0 2p
meas tran tq when v(y)=0.54 fall=last
meas tran t90 when v(y)=0.162 fall=1
echo "OVX quiet tq=$&tq t90=$&t90"
destroy all
let starts = vector(9)*200p - 600p
let k = 0
while k < 9
  let t1 = starts[k] + 100p
  let t2 = t1 + 1.6667n
  alter @vagg[pwl] = [ 0 0 $&t1 0 $&t2 1.08 ]
  tran 1p 8n 0 2p
  meas tran tl when v(y)=0.54 fall=last
  echo "OVX align start=$&t1 tlast=$&tl"
  destroy all
  let k = k + 1
end
.endc
.end
