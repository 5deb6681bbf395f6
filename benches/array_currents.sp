array_currents: every cell of the unit array against its weight, drains held at 0.45 V
* VBN from a diode of 205 array fingers at 400 uA (the bias block's master); each drain on its own
* source at 0.45 V, where the cascodes hold the array. LSB = total current / 1023 weights.
* Figures: worst_error_lsb = max |I_k / LSB - weight_k|; lsb_ua; total_ma.
.option method=gear
ibias 0 vbn 400u
xmaster vbn vbn 0 0 sg13_lv_nmos w=307.5u l=10u ng=205 as=104.6p ad=104.6p ps=754.4u pd=754.4u
xa vbn 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc rivane_unit_array
vu1 u1 0 0.45
vu2 u2 0 0.45
vu3 u3 0 0.45
vu4 u4 0 0.45
vu5 u5 0 0.45
vu6 u6 0 0.45
vu7 u7 0 0.45
vu8 u8 0 0.45
vu9 u9 0 0.45
vu10 u10 0 0.45
vu11 u11 0 0.45
vu12 u12 0 0.45
vu13 u13 0 0.45
vu14 u14 0 0.45
vb5 b5 0 0.45
vb4 b4 0 0.45
vb3 b3 0 0.45
vb2 b2 0 0.45
vb1 b1 0 0.45
vb0 b0 0 0.45
vv0_3 v0_3 0 0.45
vv1_2 v1_2 0 0.45
vv1_3 v1_3 0 0.45
vv2_1 v2_1 0 0.45
vv2_2 v2_2 0 0.45
vv2_3 v2_3 0 0.45
vv3_0 v3_0 0 0.45
vv3_1 v3_1 0 0.45
vv3_2 v3_2 0 0.45
vv3_3 v3_3 0 0.45
vv4_0 v4_0 0 0.45
vv4_1 v4_1 0 0.45
vv4_2 v4_2 0 0.45
vv4_3 v4_3 0 0.45
vv5_0 v5_0 0 0.45
vv5_1 v5_1 0 0.45
vv5_2 v5_2 0 0.45
vv5_3 v5_3 0 0.45
vanc anc 0 0.45

.control
set num_threads=1
op
* weights in the order of the sources below: 14 x 64, 32 to 1, vernier 2^(i+j-4), anchor 6
compose w values 64 64 64 64 64 64 64 64 64 64 64 64 64 64 32 16 8 4 2 1 0.5 0.5 1 0.5 1 2 0.5 1 2 4 1 2 4 8 2 4 8 16 6
let i = vector(39)
let i[0] = -i(vu1)
let i[1] = -i(vu2)
let i[2] = -i(vu3)
let i[3] = -i(vu4)
let i[4] = -i(vu5)
let i[5] = -i(vu6)
let i[6] = -i(vu7)
let i[7] = -i(vu8)
let i[8] = -i(vu9)
let i[9] = -i(vu10)
let i[10] = -i(vu11)
let i[11] = -i(vu12)
let i[12] = -i(vu13)
let i[13] = -i(vu14)
let i[14] = -i(vb5)
let i[15] = -i(vb4)
let i[16] = -i(vb3)
let i[17] = -i(vb2)
let i[18] = -i(vb1)
let i[19] = -i(vb0)
let i[20] = -i(vv0_3)
let i[21] = -i(vv1_2)
let i[22] = -i(vv1_3)
let i[23] = -i(vv2_1)
let i[24] = -i(vv2_2)
let i[25] = -i(vv2_3)
let i[26] = -i(vv3_0)
let i[27] = -i(vv3_1)
let i[28] = -i(vv3_2)
let i[29] = -i(vv3_3)
let i[30] = -i(vv4_0)
let i[31] = -i(vv4_1)
let i[32] = -i(vv4_2)
let i[33] = -i(vv4_3)
let i[34] = -i(vv5_0)
let i[35] = -i(vv5_1)
let i[36] = -i(vv5_2)
let i[37] = -i(vv5_3)
let i[38] = -i(vanc)
* known answers: 39 weights summing to 1023 LSB (959 offset, 58 vernier in 64 fingers, 6 anchor)
let wsum = mean(w) * length(w)
if abs(wsum - 1023) > 1e-9
  echo "array_currents: weight table sums to $&wsum, not 1023"
  quit 1
end
let lsb = (mean(i) * length(i)) / (mean(w) * length(w))
let err = abs(i / lsb - w)
let worst = vecmax(err)
let j_worst = 0
let k = 0
while k < 39
  if err[k] = worst
    let j_worst = k
  end
  let k = k + 1
end
let dev = i / lsb - w
print dev
let lsb_ua = lsb * 1e6
let total_ma = (mean(i) * length(i)) * 1e3
echo "worst_cell_index = $&j_worst"
echo "lsb_ua = $&lsb_ua"
echo "total_ma = $&total_ma"
echo "worst_error_lsb = $&worst"
.endc
.end
