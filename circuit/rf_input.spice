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
xrnp nbias gnp vss rppd w=1u l=3.8u b=0 ; 1 kohm, 5 MHz corner, 32 ns to follow nbias
xrnn nbias gnn vss rppd w=1u l=3.8u b=0
xrpp pbias gpp vss rppd w=1u l=3.8u b=0 ; 1 kohm, 3 MHz corner, 51 ns to follow pbias
xrpn pbias gpn vss rppd w=1u l=3.8u b=0

* nmos reference, a copy of the gm nmos half
xnref ibntail ibntail vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; matches the gm tail reference
xntail ntail ibntail vss vss sg13_lv_nmos w=9.375u l=0.5u ng=1 ; gm tail over 80, one finger
xnpair ibn ibn ntail vss sg13_lv_nmos w=4.7u l=0.4u ng=1 ; gm pair over 42.5, trimmed for the lower vds of the pair
xcbn ibn vss cap_cmim w=40u l=40u ; 2.4 pF, quiet reference

* pmos reference
xnsink preference ibntail vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; 50 uA
xppair preference preference ptail vdd sg13_lv_pmos w=12u l=0.2u ng=1 ; gm pair over 40, one finger
xptail ptail preference vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; triode, drops the gm pmos tail vsd
xcbp preference vss cap_cmim w=40u l=40u ; 2.4 pF, quiet reference

* gate bias buffers
* The coupling caps hold about 170 pF in all, which the 50 uA references alone would need
* close to 1 us to charge after power-up. Each bias net is driven by a buffer with a strong
* pull-up, and the references see only their own small caps.

* nmos bias buffer
xnbuffertail nbuffertail ibntail vss vss sg13_lv_nmos w=5u l=1u ng=1 ; about 25 uA
xnbufferfeedback nbuffermirror nbias nbuffertail vss sg13_lv_nmos w=10u l=1u ng=2 ; weak inversion, 0.5 mV offset
xnbufferinput nbuffergate ibn nbuffertail vss sg13_lv_nmos w=10u l=1u ng=2 ; weak inversion, 0.5 mV offset
xnbuffermirror nbuffermirror nbuffermirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; same density as the pull-up
xnbufferload nbuffergate nbuffermirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; same density as the pull-up
xnbuffercomp nbuffergate vdd cap_cmim w=25u l=25u ; 0.9 pF to vdd, holds the pull-up off until the reference is up
xnbufferpull nbias nbuffergate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; over 1 mA into the gate caps at power-up
xnbuffersink nbias ibntail vss vss sg13_lv_nmos w=5u l=1u ng=1 ; about 25 uA

* pmos bias buffer
xpbuffertail pbuffertail preference vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; about 25 uA
xpbufferfeedback pbuffermirror pbias pbuffertail vdd sg13_lv_pmos w=20u l=1u ng=2 ; weak inversion, takes 0.34 V of input cm at ss_cold
xpbufferinput pbuffergate preference pbuffertail vdd sg13_lv_pmos w=20u l=1u ng=2 ; weak inversion, takes 0.34 V of input cm at ss_cold
xpbuffermirror pbuffermirror pbuffermirror vss vss sg13_lv_nmos w=5u l=4u ng=1 ; long for gain, the two sides sit 0.3 V apart
xpbufferload pbuffergate pbuffermirror vss vss sg13_lv_nmos w=5u l=4u ng=1 ; long for gain, the two sides sit 0.3 V apart
xpbuffercomp pbuffergate vdd cap_cmim w=25u l=25u ; 0.9 pF to vdd, holds the pull-up off until the reference is up
xpbufferpull pbias pbuffergate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; high vsg at rest keeps the input pair out of triode
xpbuffersink pbias ibntail vss vss sg13_lv_nmos w=5u l=1u ng=1 ; about 25 uA

.ends rf_input
