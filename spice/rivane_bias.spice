.subckt rivane_bias iref pd vbn vbc vdda vss
* IREF sets every current: 50 uA in, 25 uA PMOS diode, 400 uA VBN master, 52 uA VBC diode (0.48 mA from VDDA).

* POWER-DOWN INVERTER
xpdinvp pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.76u pd=1.76u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.36u pd=1.36u

* REFERENCE MIRROR
xrefin iref iref vss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.64p ad=3.64p ps=21.9u pd=21.9u
xrefout pg iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=1.88p ad=1.88p ps=13.14u pd=13.14u $ x0.5, 25 uA
xciref iref 0 cparasitic c=50f

* PMOS MIRROR
xpdiode pg pg vdda vdda sg13_lv_pmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.14u pd=16.14u
xpmaster vbn pg vdda vdda sg13_lv_pmos w=160u l=1u ng=32 as=31.15p ad=31.15p ps=177.5u pd=177.5u $ x16, 400 uA
xpvbc vbc pg vdda vdda sg13_lv_pmos w=20.8u l=1u ng=4 as=4.73p ad=4.73p ps=27.7u pd=27.7u $ x2.08, 52 uA
xcpg pg 0 cparasitic c=30f

* VBN MASTER
* 205 array fingers in a diode carry 0.4 mA, so VBN recharges the array's gates at 0.4 mA after power-down.
xmaster vbn vbn vss vss sg13_lv_nmos w=225.5u l=10u ng=205 as=43.01p ad=43.01p ps=304.9u pd=304.9u

* VBC GENERATOR
* Seven fingers in a diode at 3.8 times the array's density: VBC sits one overdrive above the sources' VGS
* and follows their VT and overdrive over corners.
xvbcdiode vbc vbc vss vss sg13_lv_nmos w=7.7u l=10u ng=7 as=1.628p ad=1.628p ps=11.84u pd=11.84u

* POWER-DOWN SWITCHES
xshunt iref pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.76u pd=8.76u $ IREF to VSS, off the VDDA supply
xpgoff pg pdb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.76u pd=4.76u
xvbnoff vbn pd vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.76u pd=4.76u
xvbcoff vbc pd vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.76u pd=4.76u

.ends rivane_bias
