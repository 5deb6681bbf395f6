.subckt rivane_bias iref pd vbn vbc vdda vss
* IREF (50 uA in) sets every current: 25 uA into the PMOS mirror, 400 uA into the VBN master, about
* 51 uA into the VBC replica. Every mirror holds its ratio with VDDA: the full-scale current stays
* within 2 % over supply and temperature at each corner (headroom bench, full_scale_ma).

* POWER-DOWN INVERTER
xpdinvp pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.76u pd=1.76u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.36u pd=1.36u

* REFERENCE MIRROR, SELF-CASCODED
* The upper device of each pair is 8 times stronger, so the lower one sits in triode at the same VDS
* on both sides while the upper one shields it from the output (VDDA less the PMOS VSG).
xrefin n1 iref vss vss sg13_lv_nmos w=16u l=4u ng=4 as=3.64p ad=3.64p ps=21.9u pd=21.9u
xrefinc iref iref n1 vss sg13_lv_nmos w=64u l=2u ng=8 as=13.36p ad=13.36p ps=75.42u pd=75.42u
xrefout n2 iref vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.12p ad=2.12p ps=13.14u pd=13.14u $ x0.5, 25 uA
xrefoutc a iref n2 vss sg13_lv_nmos w=32u l=2u ng=4 as=7.28p ad=7.28p ps=41.9u pd=41.9u
xciref iref 0 cparasitic c=50f

* PMOS MIRROR, SELF-CASCODED
* Same scheme: VBN and VBC sit 0.2 to 0.45 V under VDDA, so a stacked cascode with its own bias does not fit
* at 1.08 V; the self-cascode pair needs only about 0.2 V.
xpdiode p1 a vdda vdda sg13_lv_pmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.9u pd=51.9u
xpdiodec a a p1 vdda sg13_lv_pmos w=160u l=1u ng=8 as=33.4p ad=33.4p ps=183.4u pd=183.4u
xpmaster p2 a vdda vdda sg13_lv_pmos w=640u l=1u ng=64 as=123.1p ad=123.1p ps=674.7u pd=674.7u $ x16, 400 uA
xpmasterc vbn a p2 vdda sg13_lv_pmos w=2560u l=1u ng=128 as=489.4p ad=489.4p ps=2629u pd=2629u
xpvbc p3 a vdda vdda sg13_lv_pmos w=83.2u l=1u ng=8 as=17.37p ad=17.37p ps=97.02u pd=97.02u $ x2.08, 52 uA
xpvbcc vbc a p3 vdda sg13_lv_pmos w=332.8u l=1u ng=16 as=66.35p ad=66.35p ps=360.1u pd=360.1u
xca a 0 cparasitic c=60f

* VBN MASTER
* 205 array fingers in a diode carry 0.4 mA, so VBN recharges the array's gates at 0.4 mA after power-down.
* Its cascode, at the array cascodes' density and on VBC, puts the fingers near the sources' VDS.
* Hot it is in triode (VDS 96.5 mV against a vdsat of 161 mV at ff, 85 C, 1.08 V; 35 mV short at tt, 85 C):
* no width saturates it at the sources' VDS. The fingers sit 18 mV under the 64-LSB sources there, and a
* 1-LSB cell carries 1.0044 times a finger's current (1.0005 at ss, 27 C, saturated).
xmaster m1 vbn vss vss sg13_lv_nmos w=307.5u l=10u ng=205 as=58.65p ad=58.65p ps=387.3u pd=387.3u
xmcas vbn vbc m1 vss sg13_lv_nmos w=205u l=0.5u ng=51 as=39.55p ad=39.55p ps=228.8u pd=228.8u

* VBC REPLICA
* 31 array fingers on VBN get 0.84 of their saturated current, so their drain sits in triode near the
* sources' own vdsat and follows it over process and temperature. The diode on top, denser and
* shorter than the array's cascodes, adds a VT and overdrive step that holds the sources about 70 mV
* above vdsat from -20 to 85 C (L = 0.25 um made the margin fall with temperature, 0.35 um rise).
* The 16 % surplus of the fingers pulls VBC back down within 0.2 us when it overshoots at wake-up.
xrs xr vbn vss vss sg13_lv_nmos w=46.5u l=10u ng=31 as=9.06p ad=9.06p ps=60.16u pd=60.16u
xrc vbc vbc xr vss sg13_lv_nmos w=2.4u l=0.3u ng=1 as=0.816p ad=0.816p ps=5.56u pd=5.56u

* POWER-DOWN SWITCHES
xshunt iref pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.76u pd=8.76u $ IREF to VSS, off the VDDA supply
xpgoff a pdb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.76u pd=4.76u
xvbnoff vbn pd vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.76u pd=4.76u
xvbcoff vbc pd vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.76u pd=4.76u

.ends rivane_bias
