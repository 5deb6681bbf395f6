.subckt rivane_driver d ck ckb pd gp gn vdda vddd vss units=1
* output devices scale with the switch width of the cell (ue, in LSB) plus a fixed share for the gate trim and wire
.param u0=6 $ fixed share for the gate trim and wire on every output
.param kup=0.08e-6 $ pull-up per unit: fast rise of the switch gate
.param kdn=0.0206e-6 $ weak pmos pull-down per unit: slow fall, so the gates cross high
.param khd=0.8e-6 $ header per unit: carries the gate-edge peaks with little sag
.param fdm=0.35 $ buffered slave-node trim share, from a sweep of the crossing spread on the real cells (0.3 to 0.68)
.param wsp=1.5e-6 $ slave pull-up and its data-gated series pmos: a quick rise of the side that lets go
.param wsw=1.0e-6 $ slave entry nmos, strong enough to flip the slave at ss_cold
* the output stage scales with the cell's switch width, counted in 0.55 um LSB; rivane_cell widens the switch of
* cells under 8 LSB by 0.2 um (0.5 LSB) or 0.4 um (1 to 6 LSB) for their narrow-width VT
.param ue={units+(units < 8 ? (units < 1 ? 0.2/0.55 : 0.4/0.55) : 0)}
.param sc={ue+u0}
.param wup={max(0.15e-6, kup*sc)}
.param wdn={max(0.15e-6, kdn*sc)}
.param ldn=0.3e-6 $ pull-down length: weak without a gate area that couples into small switches
.param whd={max(1e-6, khd*sc)}
* buffered slave-node trim tops every driver up to the 64-LSB load, in part: the small cells' edges start earlier
.param wdm={fdm*(kup+kdn*ldn/0.13e-6)*(64+u0-sc)+0.15e-6}
.param wb1p=1.0e-6 $ slave buffer, first inverter: a small load on the slave
.param wb1n=1.0e-6 $ it senses the slave's rising side; 0.5 um gave 3 ps a sigma at ss_cold, 1 um 1.5
.param wb2n=1.0e-6 $ slave buffer, second inverter: its falling edge starts both output edges; 2 um gave
* faster switch-gate edges but 20 ps of crossing spread, 0.7 um a larger tail charge
.param wb2p=1.5e-6

* DATA COMPLEMENT ON VDDD
xdp db d vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn db d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SUPPLY HEADER
xhdr vint pd vdda vdda sg13_lv_pmos w={whd} l=0.13u ng=1 as={whd*0.34e-6} ad={whd*0.34e-6} ps={2*whd+0.68e-6} pd={2*whd+0.68e-6}

* MASTER, TRANSPARENT WHILE CK HIGH
* on its own header: its flip, half a period before the next edge, then draws nothing through the output
* stage's supply, which sets the level of the switch gate held high (3.7 mV of sag there at ss_cold, 0.8 now)
xhdm vintm pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* data enters only through nmos gates, so a vddd high below vdda draws nothing
xmp1 m mb vintm vintm sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn1 m mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2 mb m vintm vintm sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2 mb m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw1 m db cm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmw2 mb d cm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmck cm ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u

* SLAVE, TRANSPARENT WHILE CKB HIGH
* it flips into its own latch and one inverter only, not into the output stage, so its slow stacked entry has a
* small load; each pull-up passes a series pmos gated by the master, off on the side that the entry pulls down,
* so the entry does not fight the latch (the fight made the edge hang on the VT of the entry, clock and pmos);
* the long-channel keepers hold the slave while the master changes and the series pmos is off
xsp1 s sb pk1 vint sg13_lv_pmos w={wsp} l=0.13u ng=1 as={wsp*0.34e-6} ad={wsp*0.34e-6} ps={2*wsp+0.68e-6} pd={2*wsp+0.68e-6}
xsn1 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 sb s pk2 vint sg13_lv_pmos w={wsp} l=0.13u ng=1 as={wsp*0.34e-6} ad={wsp*0.34e-6} ps={2*wsp+0.68e-6} pd={2*wsp+0.68e-6}
xsn2 sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xspc1 pk1 m vint vint sg13_lv_pmos w={wsp} l=0.13u ng=1 as={wsp*0.34e-6} ad={wsp*0.34e-6} ps={2*wsp+0.68e-6} pd={2*wsp+0.68e-6}
xspc2 pk2 mb vint vint sg13_lv_pmos w={wsp} l=0.13u ng=1 as={wsp*0.34e-6} ad={wsp*0.34e-6} ps={2*wsp+0.68e-6} pd={2*wsp+0.68e-6}
xsk1 s sb vint vint sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk2 sb s vint vint sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw1 s m cs vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}
xsw2 sb mb cs vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}
xsck cs ckb vss vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}

* SLAVE BUFFER, TWO INVERTERS A SIDE
* sd follows s and sbd follows sb; the output stage's gates and the trim hang on sd and sbd. Both output edges
* start on a falling sd or sbd, so the second inverter's nmos is the strong one, at full gate drive
xbs1p s1 s vint vint sg13_lv_pmos w={wb1p} l=0.13u ng=1 as={wb1p*0.34e-6} ad={wb1p*0.34e-6} ps={2*wb1p+0.68e-6} pd={2*wb1p+0.68e-6}
xbs1n s1 s vss vss sg13_lv_nmos w={wb1n} l=0.13u ng=1 as={wb1n*0.34e-6} ad={wb1n*0.34e-6} ps={2*wb1n+0.68e-6} pd={2*wb1n+0.68e-6}
xbs2p sd s1 vint vint sg13_lv_pmos w={wb2p} l=0.13u ng=1 as={wb2p*0.34e-6} ad={wb2p*0.34e-6} ps={2*wb2p+0.68e-6} pd={2*wb2p+0.68e-6}
xbs2n sd s1 vss vss sg13_lv_nmos w={wb2n} l=0.13u ng=1 as={wb2n*0.34e-6} ad={wb2n*0.34e-6} ps={2*wb2n+0.68e-6} pd={2*wb2n+0.68e-6}
xbb1p sb1 sb vint vint sg13_lv_pmos w={wb1p} l=0.13u ng=1 as={wb1p*0.34e-6} ad={wb1p*0.34e-6} ps={2*wb1p+0.68e-6} pd={2*wb1p+0.68e-6}
xbb1n sb1 sb vss vss sg13_lv_nmos w={wb1n} l=0.13u ng=1 as={wb1n*0.34e-6} ad={wb1n*0.34e-6} ps={2*wb1n+0.68e-6} pd={2*wb1n+0.68e-6}
xbb2p sbd sb1 vint vint sg13_lv_pmos w={wb2p} l=0.13u ng=1 as={wb2p*0.34e-6} ad={wb2p*0.34e-6} ps={2*wb2p+0.68e-6} pd={2*wb2p+0.68e-6}
xbb2n sbd sb1 vss vss sg13_lv_nmos w={wb2n} l=0.13u ng=1 as={wb2n*0.34e-6} ad={wb2n*0.34e-6} ps={2*wb2n+0.68e-6} pd={2*wb2n+0.68e-6}

* OUTPUT STAGE
xup gp sd vint vint sg13_lv_pmos w={wup} l=0.13u ng=1 as={wup*0.34e-6} ad={wup*0.34e-6} ps={2*wup+0.68e-6} pd={2*wup+0.68e-6}
xun gn sbd vint vint sg13_lv_pmos w={wup} l=0.13u ng=1 as={wup*0.34e-6} ad={wup*0.34e-6} ps={2*wup+0.68e-6} pd={2*wup+0.68e-6}
xdnp vss sbd gp vint sg13_lv_pmos w={wdn} l={ldn} ng=1 as={wdn*0.34e-6} ad={wdn*0.34e-6} ps={2*wdn+0.68e-6} pd={2*wdn+0.68e-6}
xdnn vss sd gn vint sg13_lv_pmos w={wdn} l={ldn} ng=1 as={wdn*0.34e-6} ad={wdn*0.34e-6} ps={2*wdn+0.68e-6} pd={2*wdn+0.68e-6}

* LOAD TRIM
* the buffered slave nodes see the same gate load for every weight, so their edges do not move with units
xtsp vint sd vint vint sg13_lv_pmos w={wdm} l=0.13u ng=1 as={wdm*0.34e-6} ad={wdm*0.34e-6} ps={2*wdm+0.68e-6} pd={2*wdm+0.68e-6}
xtsn vint sbd vint vint sg13_lv_pmos w={wdm} l=0.13u ng=1 as={wdm*0.34e-6} ad={wdm*0.34e-6} ps={2*wdm+0.68e-6} pd={2*wdm+0.68e-6}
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
