.subckt rivane_clkbuf clk pd ck ckb vdda vddd vss

* CLOCK COMPLEMENT ON VDDD
xip clkn clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SUPPLY HEADER
xhdr vint pd vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.04p ad=2.45p ps=10.7u pd=12.6u

* LEVEL SHIFTER
* clk and clkn reach nmos gates only, so a vddd high below vdda draws nothing
xln1 ab clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xln2 a clkn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlp1 a ab vint vint sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlp2 ab a vint vint sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NON-OVERLAP, CK FROM NOR(AB, CKB)
xp1a p1 ab vint vint sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp1b p ckb p1 vint sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1a p ab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1b p ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NON-OVERLAP, CKB FROM NOR(A, CK)
xp2a q1 a vint vint sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2b q ck q1 vint sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2a q a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2b q ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CK BUFFER
xb1p pb p vint vint sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xb1n pb p vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xb2p ck pb vint vint sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.44p ps=12.7u pd=6.5u
xb2n ck pb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.72p ps=7.4u pd=3.5u

* CKB BUFFER
xc1p qb q vint vint sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xc1n qb q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xc2p ckb qb vint vint sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.44p ps=12.7u pd=6.5u
xc2n ckb qb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.72p ps=7.4u pd=3.5u

* POWER-DOWN CLAMPS
xcl1 ck pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl2 ckb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CLOCK TREE WIRE
* spine along the 39 drivers and a stub to each, about 600 um at 0.13 fF/um per phase
xwck ck vss cparasitic c=80f
xwckb ckb vss cparasitic c=80f
.ends rivane_clkbuf
