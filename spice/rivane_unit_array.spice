.subckt rivane_unit_array vbn vss u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc
* In the site plan of layout/rivane_unit_array.tcl: one device per cell per site (a site is 16 fingers).
* One finger is sg13_lv_nmos W = 1.5 um L = 10 um (15 um2) at 1.955 uA: the width keeps the sources'
* vdsat low enough for the headroom hot at 1.08 V, with the same current matching as 1.1 x 10 um (design
* notes). A device of n fingers has W = n x 1.5 um and ng = n, so its mismatch draw is that of its n fingers.
* Each finger has its own drain and source, 0.34 um x 1.5 um of diffusion (0.51 p, 3.68 u a finger).
* Site columns 0 to 12 from the left, rows 0 to 4 from the bottom; the centre site is column 6, row 2.
* No wire loads here: LVS matches this netlist with the drawing. The levels above carry the array's wiring
* from its extraction until the whole-macro benches take the extraction itself.

* OFFSET DAC: unary cells, four sites each, two point-symmetric pairs about the centre
xu1_a u1 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 0, row 4
xu1_b u1 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 4, row 2
xu1_c u1 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 8, row 2
xu1_d u1 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 12, row 0
xu2_a u2 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 0, row 0
xu2_b u2 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 4, row 1
xu2_c u2 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 8, row 3
xu2_d u2 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 12, row 4
xu3_a u3 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 0, row 3
xu3_b u3 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 4, row 3
xu3_c u3 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 8, row 1
xu3_d u3 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 12, row 1
xu4_a u4 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 0, row 1
xu4_b u4 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 3, row 2
xu4_c u4 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 9, row 2
xu4_d u4 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 12, row 3
xu5_a u5 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 0, row 2
xu5_b u5 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 6, row 0
xu5_c u5 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 6, row 4
xu5_d u5 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 12, row 2
xu6_a u6 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 1, row 4
xu6_b u6 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 5, row 0
xu6_c u6 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 7, row 4
xu6_d u6 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 11, row 0
xu7_a u7 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 1, row 0
xu7_b u7 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 5, row 4
xu7_c u7 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 7, row 0
xu7_d u7 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 11, row 4
xu8_a u8 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 1, row 3
xu8_b u8 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 3, row 1
xu8_c u8 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 9, row 3
xu8_d u8 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 11, row 1
xu9_a u9 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 1, row 1
xu9_b u9 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 3, row 3
xu9_c u9 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 9, row 1
xu9_d u9 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 11, row 3
xu10_a u10 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 2, row 4
xu10_b u10 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 4, row 0
xu10_c u10 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 8, row 4
xu10_d u10 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 10, row 0
xu11_a u11 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 2, row 0
xu11_b u11 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 4, row 4
xu11_c u11 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 8, row 0
xu11_d u11 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 10, row 4
xu12_a u12 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 1, row 2
xu12_b u12 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 2, row 2
xu12_c u12 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 10, row 2
xu12_d u12 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 11, row 2
xu13_a u13 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 2, row 3
xu13_b u13 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 3, row 0
xu13_c u13 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 9, row 4
xu13_d u13 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 10, row 1
xu14_a u14 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 2, row 1
xu14_b u14 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 3, row 4
xu14_c u14 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 9, row 0
xu14_d u14 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 10, row 3

* OFFSET DAC: binary cells, b5 in two point-symmetric sites, b4 the centre site, b3 to b0 one site
xb5_a b5 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 5, row 2
xb5_b b5 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 7, row 2
xb4 b4 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 6, row 2
xb3 b3 vbn vss vss sg13_lv_nmos w=12u l=10u ng=8 as=4.08p ad=4.08p ps=29.44u pd=29.44u $ site column 6, row 1, with b2 to b0
xb2 b2 vbn vss vss sg13_lv_nmos w=6u l=10u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xb1 b1 vbn vss vss sg13_lv_nmos w=3u l=10u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xb0 b0 vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* VERNIER: four sites about the centre; 0.5 LSB is two fingers in series
xv5_3 v5_3 vbn vss vss sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u $ site column 5, row 1
xv4_3 v4_3 vbn vss vss sg13_lv_nmos w=12u l=10u ng=8 as=4.08p ad=4.08p ps=29.44u pd=29.44u $ site column 7, row 1, with v5_2
xv5_2 v5_2 vbn vss vss sg13_lv_nmos w=12u l=10u ng=8 as=4.08p ad=4.08p ps=29.44u pd=29.44u
xv3_3 v3_3 vbn vss vss sg13_lv_nmos w=6u l=10u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u $ site column 7, row 3, with v4_2 to v5_0
xv4_2 v4_2 vbn vss vss sg13_lv_nmos w=6u l=10u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xv5_1 v5_1 vbn vss vss sg13_lv_nmos w=6u l=10u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xv4_1 v4_1 vbn vss vss sg13_lv_nmos w=3u l=10u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xv5_0 v5_0 vbn vss vss sg13_lv_nmos w=3u l=10u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xv0_3_top v0_3 vbn v0_3_mid vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ site column 5, row 3, the rest
xv0_3_bot v0_3_mid vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv1_2_top v1_2 vbn v1_2_mid vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv1_2_bot v1_2_mid vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv2_1_top v2_1 vbn v2_1_mid vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv2_1_bot v2_1_mid vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv3_0_top v3_0 vbn v3_0_mid vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv3_0_bot v3_0_mid vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv2_3 v2_3 vbn vss vss sg13_lv_nmos w=3u l=10u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xv3_2 v3_2 vbn vss vss sg13_lv_nmos w=3u l=10u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xv1_3 v1_3 vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv2_2 v2_2 vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv3_1 v3_1 vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xv4_0 v4_0 vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ANCHOR: six fingers in the middle of site column 6, row 3
xanc anc vbn vss vss sg13_lv_nmos w=9u l=10u ng=6 as=3.06p ad=3.06p ps=22.08u pd=22.08u

* DUMMIES on VBN with drain and source on VSS: one in the 8/4/2/1 site, ten in the anchor's site
xdum vss vbn vss vss sg13_lv_nmos w=16.5u l=10u ng=11 as=5.61p ad=5.61p ps=40.48u pd=40.48u

.ends rivane_unit_array
