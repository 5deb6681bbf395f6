.subckt rivane_unit_array vbn vss u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc
* One finger is sg13_lv_nmos W = 1.1 um L = 10 um (11 um2) at 1.955 uA. A cell of n fingers is one device
* with W = n x 1.1 um and ng = n, so its mismatch draw is that of n fingers.
* Floorplan in sites of 16 fingers: 14 x 4 common-centroid unary sites, 2 for b5, 1 for b4, 1 wired 8/4/2/1
* with one dummy finger, 4 for the vernier's 64 fingers, a 65th for the anchor's 6, and a dummy ring.

* OFFSET DAC
xu1 u1 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu2 u2 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu3 u3 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu4 u4 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu5 u5 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu6 u6 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu7 u7 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu8 u8 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu9 u9 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu10 u10 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu11 u11 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu12 u12 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu13 u13 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xu14 u14 vbn vss vss sg13_lv_nmos w=70.4u l=10u ng=64 as=13.54p ad=13.54p ps=96.2u pd=96.2u
xb5 b5 vbn vss vss sg13_lv_nmos w=35.2u l=10u ng=32 as=6.853p ad=6.853p ps=48.84u pd=48.84u
xb4 b4 vbn vss vss sg13_lv_nmos w=17.6u l=10u ng=16 as=3.509p ad=3.509p ps=25.16u pd=25.16u
xb3 b3 vbn vss vss sg13_lv_nmos w=8.8u l=10u ng=8 as=1.837p ad=1.837p ps=13.32u pd=13.32u
xb2 b2 vbn vss vss sg13_lv_nmos w=4.4u l=10u ng=4 as=1.001p ad=1.001p ps=7.4u pd=7.4u
xb1 b1 vbn vss vss sg13_lv_nmos w=2.2u l=10u ng=2 as=0.583p ad=0.583p ps=4.44u pd=4.44u
xb0 b0 vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u

* VERNIER AND ANCHOR
xv0_3_top v0_3 vbn v0_3_mid vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u $ 0.5 LSB as two fingers in series
xv0_3_bot v0_3_mid vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv1_2_top v1_2 vbn v1_2_mid vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u $ 0.5 LSB as two fingers in series
xv1_2_bot v1_2_mid vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv1_3 v1_3 vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv2_1_top v2_1 vbn v2_1_mid vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u $ 0.5 LSB as two fingers in series
xv2_1_bot v2_1_mid vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv2_2 v2_2 vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv2_3 v2_3 vbn vss vss sg13_lv_nmos w=2.2u l=10u ng=2 as=0.583p ad=0.583p ps=4.44u pd=4.44u
xv3_0_top v3_0 vbn v3_0_mid vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u $ 0.5 LSB as two fingers in series
xv3_0_bot v3_0_mid vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv3_1 v3_1 vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv3_2 v3_2 vbn vss vss sg13_lv_nmos w=2.2u l=10u ng=2 as=0.583p ad=0.583p ps=4.44u pd=4.44u
xv3_3 v3_3 vbn vss vss sg13_lv_nmos w=4.4u l=10u ng=4 as=1.001p ad=1.001p ps=7.4u pd=7.4u
xv4_0 v4_0 vbn vss vss sg13_lv_nmos w=1.1u l=10u ng=1 as=0.374p ad=0.374p ps=2.96u pd=2.96u
xv4_1 v4_1 vbn vss vss sg13_lv_nmos w=2.2u l=10u ng=2 as=0.583p ad=0.583p ps=4.44u pd=4.44u
xv4_2 v4_2 vbn vss vss sg13_lv_nmos w=4.4u l=10u ng=4 as=1.001p ad=1.001p ps=7.4u pd=7.4u
xv4_3 v4_3 vbn vss vss sg13_lv_nmos w=8.8u l=10u ng=8 as=1.837p ad=1.837p ps=13.32u pd=13.32u
xv5_0 v5_0 vbn vss vss sg13_lv_nmos w=2.2u l=10u ng=2 as=0.583p ad=0.583p ps=4.44u pd=4.44u
xv5_1 v5_1 vbn vss vss sg13_lv_nmos w=4.4u l=10u ng=4 as=1.001p ad=1.001p ps=7.4u pd=7.4u
xv5_2 v5_2 vbn vss vss sg13_lv_nmos w=8.8u l=10u ng=8 as=1.837p ad=1.837p ps=13.32u pd=13.32u
xv5_3 v5_3 vbn vss vss sg13_lv_nmos w=17.6u l=10u ng=16 as=3.509p ad=3.509p ps=25.16u pd=25.16u
xanc anc vbn vss vss sg13_lv_nmos w=6.6u l=10u ng=6 as=1.419p ad=1.419p ps=10.36u pd=10.36u

* WIRE LOADS
xcvbn vbn 0 cparasitic c=1p $ VBN grid, about 5 mm of metal 2 to the bias
* a unary net runs to four sites across the array; binary and vernier nets stay local
xcu1 u1 0 cparasitic c=60f
xcu2 u2 0 cparasitic c=60f
xcu3 u3 0 cparasitic c=60f
xcu4 u4 0 cparasitic c=60f
xcu5 u5 0 cparasitic c=60f
xcu6 u6 0 cparasitic c=60f
xcu7 u7 0 cparasitic c=60f
xcu8 u8 0 cparasitic c=60f
xcu9 u9 0 cparasitic c=60f
xcu10 u10 0 cparasitic c=60f
xcu11 u11 0 cparasitic c=60f
xcu12 u12 0 cparasitic c=60f
xcu13 u13 0 cparasitic c=60f
xcu14 u14 0 cparasitic c=60f
xcb5 b5 0 cparasitic c=40f
xcb4 b4 0 cparasitic c=25f
xcb3 b3 0 cparasitic c=15f
xcb2 b2 0 cparasitic c=15f
xcb1 b1 0 cparasitic c=15f
xcb0 b0 0 cparasitic c=15f
xcv0_3 v0_3 0 cparasitic c=15f
xcv1_2 v1_2 0 cparasitic c=15f
xcv1_3 v1_3 0 cparasitic c=15f
xcv2_1 v2_1 0 cparasitic c=15f
xcv2_2 v2_2 0 cparasitic c=15f
xcv2_3 v2_3 0 cparasitic c=15f
xcv3_0 v3_0 0 cparasitic c=15f
xcv3_1 v3_1 0 cparasitic c=15f
xcv3_2 v3_2 0 cparasitic c=15f
xcv3_3 v3_3 0 cparasitic c=15f
xcv4_0 v4_0 0 cparasitic c=15f
xcv4_1 v4_1 0 cparasitic c=15f
xcv4_2 v4_2 0 cparasitic c=15f
xcv4_3 v4_3 0 cparasitic c=15f
xcv5_0 v5_0 0 cparasitic c=15f
xcv5_1 v5_1 0 cparasitic c=15f
xcv5_2 v5_2 0 cparasitic c=15f
xcv5_3 v5_3 0 cparasitic c=15f
xcanc anc 0 cparasitic c=15f
.ends rivane_unit_array
