.subckt rivane_driver d ck ckb pd gp gn vdda vddd vss units=1
* output devices scale with the switch width of the cell (ue, in LSB) plus a fixed share for the gate trim and wire
.param u0=6 $ fixed share for the gate trim and wire on every output
.param kup=0.08e-6 $ pull-up per unit: fast rise of the switch gate
.param kdn=0.0206e-6 $ weak pmos pull-down per unit: slow fall, so the gates cross high
.param khd=0.8e-6 $ header per unit: carries the gate-edge peaks with little sag
.param fdm=0.68 $ slave-node trim share, from a sweep of the crossing spread on the real cells (0.65 to 0.71)
.param wsp=0.5e-6 $ slave latch pmos
.param wsw=1.0e-6 $ slave entry nmos, strong enough to flip the slave at ss_cold
* the output stage scales with the cell's switch width, counted in 0.55 um LSB; rivane_cell widens the switch of
* cells under 8 LSB by 0.2 um (0.5 LSB) or 0.4 um (1 to 6 LSB) for their narrow-width VT
.param ue={units+(units < 8 ? (units < 1 ? 0.2/0.55 : 0.4/0.55) : 0)}
.param sc={ue+u0}
.param wup={max(0.15e-6, kup*sc)}
.param wdn={max(0.15e-6, kdn*sc)}
.param ldn=0.3e-6 $ pull-down length: weak without a gate area that couples into small switches
.param whd={max(1e-6, khd*sc)}
* slave-node trim tops every driver up to the 64-LSB slave load
.param wdm={fdm*(kup+kdn*ldn/0.13e-6)*(64+u0-sc)+0.15e-6}

* DATA COMPLEMENT ON VDDD
xdp db d vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn db d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SUPPLY HEADER
xhdr vint pd vdda vdda sg13_lv_pmos w={whd} l=0.13u ng=1 as={whd*0.34e-6} ad={whd*0.34e-6} ps={2*whd+0.68e-6} pd={2*whd+0.68e-6}

* MASTER, TRANSPARENT WHILE CK HIGH
* data enters only through nmos gates, so a vddd high below vdda draws nothing
xmp1 m mb vint vint sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn1 m mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2 mb m vint vint sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2 mb m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw1 m db cm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmw2 mb d cm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmck cm ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u

* SLAVE, TRANSPARENT WHILE CKB HIGH
xsp1 s sb vint vint sg13_lv_pmos w={wsp} l=0.13u ng=1 as={wsp*0.34e-6} ad={wsp*0.34e-6} ps={2*wsp+0.68e-6} pd={2*wsp+0.68e-6}
xsn1 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 sb s vint vint sg13_lv_pmos w={wsp} l=0.13u ng=1 as={wsp*0.34e-6} ad={wsp*0.34e-6} ps={2*wsp+0.68e-6} pd={2*wsp+0.68e-6}
xsn2 sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw1 s m cs vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}
xsw2 sb mb cs vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}
xsck cs ckb vss vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}

* OUTPUT STAGE
xup gp s vint vint sg13_lv_pmos w={wup} l=0.13u ng=1 as={wup*0.34e-6} ad={wup*0.34e-6} ps={2*wup+0.68e-6} pd={2*wup+0.68e-6}
xun gn sb vint vint sg13_lv_pmos w={wup} l=0.13u ng=1 as={wup*0.34e-6} ad={wup*0.34e-6} ps={2*wup+0.68e-6} pd={2*wup+0.68e-6}
xdnp vss sb gp vint sg13_lv_pmos w={wdn} l={ldn} ng=1 as={wdn*0.34e-6} ad={wdn*0.34e-6} ps={2*wdn+0.68e-6} pd={2*wdn+0.68e-6}
xdnn vss s gn vint sg13_lv_pmos w={wdn} l={ldn} ng=1 as={wdn*0.34e-6} ad={wdn*0.34e-6} ps={2*wdn+0.68e-6} pd={2*wdn+0.68e-6}

* LOAD TRIM
* the slave nodes see the same gate load for every weight, so their edges do not move with units
xtsp vint s vint vint sg13_lv_pmos w={wdm} l=0.13u ng=1 as={wdm*0.34e-6} ad={wdm*0.34e-6} ps={2*wdm+0.68e-6} pd={2*wdm+0.68e-6}
xtsn vint sb vint vint sg13_lv_pmos w={wdm} l=0.13u ng=1 as={wdm*0.34e-6} ad={wdm*0.34e-6} ps={2*wdm+0.68e-6} pd={2*wdm+0.68e-6}
* fixed gate load on each output, so that small weights keep the edge ratio of the large ones
* sized for the 0.6/0.2 um per LSB switch; its flat C(V) against the switch's sets how small it must stay
xtgp vss gp vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtgn vss gn vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* POWER-DOWN CLAMPS
xcp gp pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcn gn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* WIRE LOAD
xwp gp vss cparasitic c={2e-15+0.1e-15*units}
xwn gn vss cparasitic c={2e-15+0.1e-15*units}
.ends rivane_driver
