* arnbg_startup: current-mode start-up of the core
.subckt arnbg_startup vdd vss vg sense b

* Bootstrap, about 0.6 uA through 4.2 Mohm of rhigh into the gs diode
xrst vdd gs vss rhigh w=0.5u l=1544u
xnd gs gs vss vss sg13_hv_nmos w=2u l=10u

* While gs is up, pull about 2.4 uA from vg, which limits the current and
* keeps every gate-source drop below the supply, and steal 0.6 uA from node b,
* so the amplifier sees vb below va whatever its offset.
xnp_1 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_2 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_3 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_4 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnb b gs vss vss sg13_hv_nmos w=2u l=10u

* Release: the sense copy, one mirror unit, overcomes the bootstrap at about
* 60 % of the core current and pulls gs to vss.
xnsn sense sense vss vss sg13_hv_nmos w=2u l=10u
xnrel gs sense vss vss sg13_hv_nmos w=2u l=10u

* wire loads
xwgs gs vss cparasitic c=5f
.ends arnbg_startup
