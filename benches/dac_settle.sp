DAC settling for code steps 31 to 32 and 47 to 48
* ------------------------------------------------------------
* dac_settle.sp   DAC settling to half an LSB
* ------------------------------------------------------------

.csparam vsupply = {vdd}

* ------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------
vsup   vdd 0 {vdd}
xmbp   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rbias  vbp ibias 10k
ibias  ibias 0 1u

* ------------------------------------------------------------
* Code lines
* ------------------------------------------------------------
* Codes 31, 32 at 1 us, 47 at 5 us, 48 at 9 us. Each line and its complement
* switch together through 1 kOhm with 1 ns edges.
.param h = {vdd}
vc0  c0_src  0 pwl(0 {h} 1u {h} 1.001u 0 5u 0 5.001u {h} 9u {h} 9.001u 0)
vc1  c1_src  0 pwl(0 {h} 1u {h} 1.001u 0 5u 0 5.001u {h} 9u {h} 9.001u 0)
vc2  c2_src  0 pwl(0 {h} 1u {h} 1.001u 0 5u 0 5.001u {h} 9u {h} 9.001u 0)
vc3  c3_src  0 pwl(0 {h} 1u {h} 1.001u 0 5u 0 5.001u {h} 9u {h} 9.001u 0)
vc4  c4_src  0 pwl(0 {h} 1u {h} 1.001u 0 9u 0 9.001u {h})
vc5  c5_src  0 pwl(0 0 1u 0 1.001u {h})
vcb0 cb0_src 0 pwl(0 0 1u 0 1.001u {h} 5u {h} 5.001u 0 9u 0 9.001u {h})
vcb1 cb1_src 0 pwl(0 0 1u 0 1.001u {h} 5u {h} 5.001u 0 9u 0 9.001u {h})
vcb2 cb2_src 0 pwl(0 0 1u 0 1.001u {h} 5u {h} 5.001u 0 9u 0 9.001u {h})
vcb3 cb3_src 0 pwl(0 0 1u 0 1.001u {h} 5u {h} 5.001u 0 9u 0 9.001u {h})
vcb4 cb4_src 0 pwl(0 0 1u 0 1.001u {h} 9u {h} 9.001u 0)
vcb5 cb5_src 0 pwl(0 {h} 1u {h} 1.001u 0)
rc0  c0_src  code0   1k
rc1  c1_src  code1   1k
rc2  c2_src  code2   1k
rc3  c3_src  code3   1k
rc4  c4_src  code4   1k
rc5  c5_src  code5   1k
rcb0 cb0_src code_b0 1k
rcb1 cb1_src code_b1 1k
rcb2 cb2_src code_b2 1k
rcb3 cb3_src code_b3 1k
rcb4 cb4_src code_b4 1k
rcb5 cb5_src code_b5 1k

* ------------------------------------------------------------
* Converter and comparator load
* ------------------------------------------------------------
xdut   vdd 0 code0 code1 code2 code3 code4 code5
+      code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 out dac

vinn   inn_src 0 {0.64*vdd}
rinn   inn_src inn 100k
vclk   clk 0 0
xload  vdd 0 out inn clk vbp bit bit_b comparator

.control
set num_threads=1
save v(out)
tran 1n 13u 0 10n

let half = vsupply / 252

* step 31 to 32, final level from the end of its window
meas tran final32 avg v(out) from=4.8u to=5u
let err32 = abs(v(out) - final32) - half
meas tran t32 when err32=0 cross=LAST from=1u to=5u
let settle32 = 1e9 * (t32 - 1u)

* step 47 to 48
meas tran final48 avg v(out) from=12.8u to=13u
let err48 = abs(v(out) - final48) - half
meas tran t48 when err48=0 cross=LAST from=9u to=13u
let settle48 = 1e9 * (t48 - 9u)

let ideal32 = vsupply * (0.25 + 32 / 126)
let ideal48 = vsupply * (0.25 + 48 / 126)
let offset32 = 1000 * (final32 - ideal32)
let offset48 = 1000 * (final48 - ideal48)

echo "settle_31_32_ns = $&settle32"
echo "settle_47_48_ns = $&settle48"
echo "final_32_error_mv = $&offset32"
echo "final_48_error_mv = $&offset48"
.endc

.end
