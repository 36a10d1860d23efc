core path figures: gm, rout, cpar and ron of the core with rf_input, replica and gm_cmfb
.param flo = 2.4e9
.csparam flo = {flo}
.include circuit/rf_input.spice
.include circuit/core.spice
.include circuit/gm_cmfb.spice
.include circuit/replica.spice

vdd vdd 0 {vdd}
vcm vcm 0 {0.3*vdd}

* copy a, lo stopped at the replica bias
vsupplya vdd vdda 0
vcorea vdda vddcorea 0
irfa vdda ibnrfa 50u
irftaila vdda ibntaila 50u
igmia vdda ibngmia 50u
igmqa vdda ibngmqa 50u
icmipa ibpcmia 0 50u
icmiqa ibpcmqa 0 50u
icmnia vdda ibncmia 50u
icmnqa vdda ibncmqa 50u
irepa vdda ibnrepa 50u
xrfa 0 0 gnpa gnna gppa gpna vdda 0 ibnrfa ibntaila rf_input
xcorea gnpa gnna gppa gpna vtailia vtailqa ibngmia ibngmqa loipa loina loqpa loqna bbipa bbina bbqpa bbqna vddcorea 0 core
xcmia bbipa bbina vcm vtailia ibpcmia ibncmia vdda 0 gm_cmfb
xcmqa bbqpa bbqna vcm vtailqa ibpcmqa ibncmqa vdda 0 gm_cmfb
xrepa vcm vgatea ibnrepa vdda 0 replica

* lo gate nets of copy a, each driven alone at flo for its capacitance
vloipa loipa vgatea dc 0 ac 0
vloina loina vgatea dc 0 ac 0
vloqpa loqpa vgatea dc 0 ac 0
vloqna loqna vgatea dc 0 ac 0
cgatea vgatea 0 100n

* tia input stand-in for copy a: rf to the tia output cm, held at vcm
rtipa bbipa vcm 2.2k
rtina bbina vcm 2.2k
rtqpa bbqpa vcm 2.2k
rtqna bbqna vcm 2.2k

* copy b, one lo phase held on
vcoreb vdd vddcoreb 0
irfb vdd ibnrfb 50u
irftailb vdd ibntailb 50u
igmib vdd ibngmib 50u
igmqb vdd ibngmqb 50u
icmipb ibpcmib 0 50u
icmiqb ibpcmqb 0 50u
icmnib vdd ibncmib 50u
icmnqb vdd ibncmqb 50u
irepb vdd ibnrepb 50u
vrfp rfp 0 dc 0 ac 0.5
vrfn rfn 0 dc 0 ac 0.5 180
xrfb rfp rfn gnpb gnnb gppb gpnb vdd 0 ibnrfb ibntailb rf_input
xcoreb gnpb gnnb gppb gpnb vtailib vtailqb ibngmib ibngmqb loon looff loon looff bbipb bbinb bbqpb bbqnb vddcoreb 0 core
xcmib bbipb bbinb vcm vtailib ibpcmib ibncmib vdd 0 gm_cmfb
xcmqb bbqpb bbqnb vcm vtailqb ibpcmqb ibncmqb vdd 0 gm_cmfb
xrepb vcm vgateb ibnrepb vdd 0 replica
bloon loon 0 v = v(vgateb) + {vdd/2}
blooff looff 0 v = v(vgateb) - {vdd/2}

* tia input stand-in for copy b, ac grounded
vsenseip bbipb loadip 0
vsensein bbinb loadin 0
rtip loadip vcm 2.2k
rtin loadin vcm 2.2k
ctip loadip 0 100n
ctin loadin 0 100n
rtqp bbqpb vcm 2.2k
rtqn bbqnb vcm 2.2k
ctqp bbqpb 0 100n
ctqn bbqnb 0 100n

* test current into the i gm outputs
iinjp 0 xcoreb.gmip dc 0 ac 0
iinjn 0 xcoreb.gmin dc 0 ac 0

.control
op
let vgate_v = v(vgatea)
let ibranch_ma = i(vcorea)*1e3/4
let supply_ma = i(vsupplya)*1e3
let cm_err_mv = 1e3*max(abs(v(xcorea.gmip) - v(vcm)), abs(v(xcorea.gmin) - v(vcm)))

* rf drive
ac lin 1 10meg 10meg
let vin = (v(gnpb) - v(gnnb))/2
let vo = (v(xcoreb.gmip) - v(xcoreb.gmin))/2
let isw = (i(vsenseip) - i(vsensein))/2
ac lin 1 $&flo $&flo
let rfn_db = db((v(gnpb) - v(gnnb))/(v(rfp) - v(rfn)))
let rfp_db = db((v(gppb) - v(gpnb))/(v(rfp) - v(rfn)))
ac dec 20 10k 100meg
let hn = db((v(gnpb) - v(gnnb))/(v(rfp) - v(rfn)))
let hp = db((v(gppb) - v(gpnb))/(v(rfp) - v(rfn)))
meas ac hp_nmos_hz when hn=-3 rise=1
meas ac hp_pmos_hz when hp=-3 rise=1

* current drive
alter vrfp acmag = 0
alter vrfn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = -1
ac lin 1 10meg 10meg
let vo = (v(xcoreb.gmip) - v(xcoreb.gmin))/2
let vbb = (v(bbipb) - v(bbinb))/2
let isw = (i(vsenseip) - i(vsensein))/2
let yout = (1 - isw)/vo
let rout_ohm = 1/real(yout)
let ron_ohm = real((vo - vbb)/isw)
let gm_ms = 1e3*abs((ac1.isw + ac1.vo*yout)/ac1.vin)
ac lin 1 $&flo $&flo
let ynode = 2/(v(xcoreb.gmip) - v(xcoreb.gmin))
let cpar_ff = 1e15*imag(ynode)/(2*pi*flo)

* lo gate nets
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vloipa acmag = 1
ac lin 1 $&flo $&flo
let cgate_loip_ff = 1e15*imag(-i(vloipa))/(2*pi*flo)
alter vloipa acmag = 0
alter vloina acmag = 1
ac lin 1 $&flo $&flo
let cgate_loin_ff = 1e15*imag(-i(vloina))/(2*pi*flo)
alter vloina acmag = 0
alter vloqpa acmag = 1
ac lin 1 $&flo $&flo
let cgate_loqp_ff = 1e15*imag(-i(vloqpa))/(2*pi*flo)
alter vloqpa acmag = 0
alter vloqna acmag = 1
ac lin 1 $&flo $&flo
let cgate_loqn_ff = 1e15*imag(-i(vloqna))/(2*pi*flo)

let rf_db = min(ac2.rfn_db, ac2.rfp_db)
let hp_corner_mhz = max(ac3.hp_nmos_hz, ac3.hp_pmos_hz)/1e6
echo "gm_ms = $&ac4.gm_ms"
echo "rout_ohm = $&ac4.rout_ohm"
echo "cpar_ff = $&ac5.cpar_ff"
echo "ron_ohm = $&ac4.ron_ohm"
echo "ibranch_ma = $&op1.ibranch_ma"
echo "vgate_v = $&op1.vgate_v"
echo "rf_db = $&rf_db"
echo "hp_corner_mhz = $&hp_corner_mhz"
echo "cm_err_mv = $&op1.cm_err_mv"
echo "supply_ma = $&op1.supply_ma"
echo "cgate_loip_ff = $&ac6.cgate_loip_ff"
echo "cgate_loqp_ff = $&ac8.cgate_loqp_ff"
echo "cgate_loin_ff = $&ac7.cgate_loin_ff"
echo "cgate_loqn_ff = $&ac9.cgate_loqn_ff"
.endc
.end
