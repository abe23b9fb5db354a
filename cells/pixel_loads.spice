* ------------------------------------------------------------
* pixel_loads.spice   Estimated plate and wire loads of a pixel
* ------------------------------------------------------------

* These stand beside each schematic pixel in the column and the pixel
* benches until the drawn pixel's extraction replaces them.
.subckt pixel_loads vss plate shield o n x

* 40 um met5 plate over the met4 shield
cps    plate  shield 135f
csh    shield vss    60f
cwall  plate  vss    5f

* MIM bottom plate of C2 to substrate, about 0.5 fF a unit
cbo    o      vss    0.5f

* wiring
cwo    o      vss    2f
cwn    n      vss    1f
cwx    x      vss    1f
cwp    plate  vss    1f

.ends pixel_loads
