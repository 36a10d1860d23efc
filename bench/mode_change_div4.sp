tinsel-iq whole demodulator with the control block acting, from divide-by-two into divide-by-four mode

.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/tinsel_iq.spice
* the control block's synthesized netlist under Icarus (make cosim writes it)
.include build/cosim/control_cosim.inc

.param fif=50e6
.param vrf=2m
.param tclk=20n

* Windows of whole LO periods for the gate fundamentals, 2flo before the
* change and flo from 10 ns after the release at 191 ns
.param div2_start=60n div2_cycles='floor(25n*2*flo)'
.param div4_start=201n div4_cycles='floor(25n*flo)'
.param div2_stop='div2_start + div2_cycles/(2*flo)'
.param div4_stop='div4_start + div4_cycles/flo'

* supply and host reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 50u

* rf from 200 ohm differential at the divide-by-four mode's lo plus fif
vrfp rfsp 0 sin(0 {vrf/2} {flo+fif})
vrfn rfsn 0 sin(0 {-vrf/2} {flo+fif})
rsp rfsp rfp 100
rsn rfsn rfn 100

* 4flo from 50 ohm a side, 25 ps edges, written out as in the demod bench
blop losp 0 v = {vdd}*min(1, max(0, min((time - floor(time*4*{flo})/(4*{flo}))/25p,
+ (0.125/{flo} + 25p - (time - floor(time*4*{flo})/(4*{flo})))/25p)))
blon losn 0 v = {vdd} - v(losp)
rlop losp lo2p 50
rlon losn lo2n 50

* Control clock at 50 MHz. Reset is released at 15 ns with div4 low, so the
* chain starts in divide-by-two mode at 2flo, and div4 rises at 43 ns. lo_hold
* is then high over 111-191 ns.
vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n {tclk/2 - 0.1n} {tclk})
vrst rst_n 0 pwl(0 0 15n 0 15.1n {vdd})
vdiv4 div4 0 pwl(0 0 43n 0 43.1n {vdd})
xcontrol clk rst_n div4 lo_hold pre_on mux_div2 mux_div4 vdd vss control_cosim

xdut rfp rfn lo2p lo2n ibias lo_hold pre_on mux_div2 mux_div4 outip outin outqp outqn vdd 0 tinsel_iq

* output loads
cip outip 0 2p
rip outip 0 10k
cin outin 0 2p
rin outin 0 10k
cqp outqp 0 2p
rqp outqp 0 10k
cqn outqn 0 2p
rqn outqn 0 10k

* steps and reltol as in the demod bench
.options reltol=3e-3
.tran 5p 227n 0 15p

.save v(outip) v(outin) v(lo_hold) v(mux_div4) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)

* the control block's sequence as it reached the chain
.meas tran hold when v(lo_hold)=0.6 rise=1
.meas tran release when v(lo_hold)=0.6 fall=1
.meas tran hold_ns param='hold*1e9'
.meas tran release_ns param='release*1e9'

* fundamentals of the differential gate voltages, the lower of I and Q
.meas tran ci2 integ par('(v(xdut.loip)-v(xdut.loin))*cos(12.56637061*flo*time)') from={div2_start} to={div2_stop}
.meas tran si2 integ par('(v(xdut.loip)-v(xdut.loin))*sin(12.56637061*flo*time)') from={div2_start} to={div2_stop}
.meas tran cq2 integ par('(v(xdut.loqp)-v(xdut.loqn))*cos(12.56637061*flo*time)') from={div2_start} to={div2_stop}
.meas tran sq2 integ par('(v(xdut.loqp)-v(xdut.loqn))*sin(12.56637061*flo*time)') from={div2_start} to={div2_stop}
.meas tran ci4 integ par('(v(xdut.loip)-v(xdut.loin))*cos(6.283185307*flo*time)') from={div4_start} to={div4_stop}
.meas tran si4 integ par('(v(xdut.loip)-v(xdut.loin))*sin(6.283185307*flo*time)') from={div4_start} to={div4_stop}
.meas tran cq4 integ par('(v(xdut.loqp)-v(xdut.loqn))*cos(6.283185307*flo*time)') from={div4_start} to={div4_stop}
.meas tran sq4 integ par('(v(xdut.loqp)-v(xdut.loqn))*sin(6.283185307*flo*time)') from={div4_start} to={div4_stop}
.meas tran gate_fund_div2_v param='2*min(sqrt(ci2*ci2 + si2*si2), sqrt(cq2*cq2 + sq2*sq2))/(div2_stop - div2_start)'
.meas tran gate_fund_div4_v param='2*min(sqrt(ci4*ci4 + si4*si4), sqrt(cq4*cq4 + sq4*sq4))/(div4_stop - div4_start)'

* I output at fif over the last IF period
.meas tran cout integ par('(v(outip)-v(outin))*cos(6.283185307*fif*time)') from=207n to=227n
.meas tran sout integ par('(v(outip)-v(outin))*sin(6.283185307*fif*time)') from=207n to=227n
.meas tran if_div4_mv param='2e3*sqrt(cout*cout + sout*sout)/20n'

.end
