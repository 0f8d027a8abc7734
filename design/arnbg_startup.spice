* arnbg_startup: current-mode start-up of the core
.subckt arnbg_startup vdd vss vg sense b o1

* Bootstrap through 4.2 Mohm of rhigh. Its falling resistance with
* temperature offsets the diode, so the current stays at 0.48 to 0.55 uA over
* every corner and supply.
xrst vdd gs vss rhigh w=0.5u l=1544u
xnd gs gs vss vss sg13_hv_nmos w=2u l=10u

* While gs is up, eight copies pull up to 4 uA from the master, which brings
* the core near half its current without pulling vg to a rail, and one copy
* steals from node b so the amplifier sees vb under va.
xnp_1 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_2 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_3 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_4 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_5 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_6 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_7 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_8 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnb b gs vss vss sg13_hv_nmos w=2u l=10u

* The amplifier's output starts at zero on its large compensation capacitor,
* and with the core at part current its own slew would take tens of us. Four
* times the bootstrap is pushed into o1 until release, so the second stage is
* on when the pulls fade.
xno_1 pn gs vss vss sg13_hv_nmos w=2u l=10u
xno_2 pn gs vss vss sg13_hv_nmos w=2u l=10u
xpo po po vdd vdd sg13_hv_pmos w=2u l=10u

* The shunt below holds po near vdd once released, so a diode drop keeps the
* drains of xno off the rail and their gate-drain voltage under 3.3 V at 3.6 V.
xpn po pn pn vdd sg13_hv_pmos w=2u l=10u

* At ss, 105 C and 3.6 V the bootstrap nearly matches the sense copy, gs rests
* near 0.3 V and xno leaks a few nA. Into o1 that is an input offset of 0.5
* mV, 3 mV at VREF. The 8 Mohm across xpo takes that leak, and only 0.08 uA
* of the start-up current, before the copies conduct.
xrpo vdd po vss rhigh w=0.5u l=2940u
xpo_1 o1 po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_2 o1 po vdd vdd sg13_hv_pmos w=2u l=10u

* Release: the sense copy, one mirror unit, is mirrored once into gs, so the
* pulls fade out as the core passes half its current. At tt the sense copy
* is twice the bootstrap at the operating point.
xnsn sense sense vss vss sg13_hv_nmos w=2u l=10u
xnrel gs sense vss vss sg13_hv_nmos w=2u l=10u

* wire loads
xwgs gs vss cparasitic c=5f
xwpo po vss cparasitic c=5f
xwpn pn vss cparasitic c=5f
.ends arnbg_startup
