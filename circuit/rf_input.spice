.subckt rf_input rfp rfn gnp gnn gpp gpn vdd vss ibn ibntail

* nmos gate coupling
xcnp1 gnp rfp cap_cmim w=85u l=85u ; 32 pF against 1.4 pF of gates
xcnp2 gnp rfp cap_cmim w=85u l=85u
xcnp3 gnp rfp cap_cmim w=85u l=85u
xcnn1 gnn rfn cap_cmim w=85u l=85u
xcnn2 gnn rfn cap_cmim w=85u l=85u
xcnn3 gnn rfn cap_cmim w=85u l=85u

* pmos gate coupling
xcpp1 gpp rfp cap_cmim w=92u l=92u ; 51 pF against 2.1 pF of gates
xcpp2 gpp rfp cap_cmim w=92u l=92u
xcpp3 gpp rfp cap_cmim w=92u l=92u
xcpp4 gpp rfp cap_cmim w=92u l=92u
xcpn1 gpn rfn cap_cmim w=92u l=92u
xcpn2 gpn rfn cap_cmim w=92u l=92u
xcpn3 gpn rfn cap_cmim w=92u l=92u
xcpn4 gpn rfn cap_cmim w=92u l=92u

* gate bias
xrnp ibn gnp vss rppd w=1u l=7.6u b=0 ; 2 kohm, 2.5 MHz corner, bias settles within 0.5 us of power-up
xrnn ibn gnn vss rppd w=1u l=7.6u b=0
xrpp pbias gpp vss rppd w=1u l=7.6u b=0
xrpn pbias gpn vss rppd w=1u l=7.6u b=0

* nmos gate bias, a copy of the gm nmos half
xnref ibntail ibntail vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; matches the gm tail reference
xntail ntail ibntail vss vss sg13_lv_nmos w=9.375u l=0.5u ng=1 ; gm tail over 80, one finger
xnpair ibn ibn ntail vss sg13_lv_nmos w=4.7u l=0.4u ng=1 ; gm pair over 42.5, trimmed for the lower vds of the pair
xcbn ibn vss cap_cmim w=40u l=40u

* pmos gate bias
xnsink pbias ibntail vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; 50 uA
xppair pbias pbias ptail vdd sg13_lv_pmos w=12u l=0.2u ng=1 ; gm pair over 40, one finger
xptail ptail pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; triode, drops the gm pmos tail vsd
xcbp pbias vss cap_cmim w=40u l=40u

.ends rf_input
