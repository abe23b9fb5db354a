MADCAP model parameters: pixel output noise in gain mode, .noise estimate
* ------------------------------------------------------------
* model_noise.sp   Pixel gain-mode noise for the column model
* ------------------------------------------------------------
.include header.spice
.include cells.spice

vsup   vdd   0      {vdd}
iref   vdd   irefs  1u
rirefs irefs iref   1k
xbias  vdd 0 iref vbn vcn vbp vpre vx vr column_bias
cvbp   vbp   0      20f

* static phase lines through 1 kOhm
vhi    hi    0      {vdd}
rhi    hi    on     1k
rlo    0     off    1k

* ------------------------------------------------------------
* Gain mode: O-N short open, P at vr, selected onto the line
* ------------------------------------------------------------
* N has no DC path in gain mode; 1 GOhm from O and 6 GOhm to a bench
* level put O at 0.64 VDD. Their noise on N stands in for the charge
* that the feedback short leaves on N when it opens.
xpix   vdd 0 plate col on off off on off on on off off on on
+      vbn vcn vpre vx vr o o n x shield pixel
cf     plate 0 0.1f
ccol   col   0 125f
vgl    gl    0 {0.36*vdd} ac 0
rgf    o     n  1g
rgg    n     gl 6g

.control
* .noise needs the Sparse 1.3 solver, not KLU
option sparse
op
noise v(col) vgl dec 20 10 1g
setplot noise2
let onoise_mv = 1000*onoise_total
echo "onoise_mv = $&onoise_mv"
quit
.endc
.end
