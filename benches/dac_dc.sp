DAC DC levels at codes 0, 1, 62 and 63
* ------------------------------------------------------------
* dac_dc.sp   DAC levels at the end and near-end codes
* ------------------------------------------------------------

.csparam vsupply = {vdd}

* ------------------------------------------------------------
* Supply and code levels
* ------------------------------------------------------------
vsup   vdd 0 {vdd}
vstring vdd_string 0 {vdd}
rone   vdd one  1k
rzero  0   zero 1k
cone   one  0 5f
czero  zero 0 5f

* ------------------------------------------------------------
* Converters
* ------------------------------------------------------------
*       vdd        vss code0..code5                 code_b0..code_b5             out
xcode0  vdd_string 0 zero zero zero zero zero zero one  one  one  one  one  one  out0  dac
xcode1  vdd        0 one  zero zero zero zero zero zero one  one  one  one  one  out1  dac
xcode62 vdd        0 zero one  one  one  one  one  one  zero zero zero zero zero out62 dac
xcode63 vdd        0 one  one  one  one  one  one  zero zero zero zero zero zero out63 dac

* ------------------------------------------------------------
* Comparator loads
* ------------------------------------------------------------
xmbp   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rbias  vbp ibias 10k
ibias  ibias 0 1u
vinn   inn_src 0 {0.64*vdd}
rinn   inn_src inn 100k
xload0  vdd 0 out0  inn zero vbp bit0  bit_b0  comparator
xload1  vdd 0 out1  inn zero vbp bit1  bit_b1  comparator
xload62 vdd 0 out62 inn zero vbp bit62 bit_b62 comparator
xload63 vdd 0 out63 inn zero vbp bit63 bit_b63 comparator

.control
set num_threads=1
op

let lsb = vsupply / 126
let level0  = v(out0)
let level1  = v(out1)
let level62 = v(out62)
let level63 = v(out63)
let error0  = 1000 * (level0  - vsupply * 0.25)
let error1  = 1000 * (level1  - vsupply * (0.25 + 1 / 126))
let error62 = 1000 * (level62 - vsupply * (0.25 + 62 / 126))
let error63 = 1000 * (level63 - vsupply * (0.25 + 63 / 126))

echo "code0_v = $&level0"
echo "code1_v = $&level1"
echo "code62_v = $&level62"
echo "code63_v = $&level63"
echo "code0_error_mv = $&error0"
echo "code1_error_mv = $&error1"
echo "code62_error_mv = $&error62"
echo "code63_error_mv = $&error63"

let current = -1e6 * i(vstring)
echo "string_ua = $&current"
.endc

.end
