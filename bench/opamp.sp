opamp: tia loop margins, unity-feedback gbw, input noise and quiescent point
.include circuit/opamp.spice
.include circuit/feedback.spice

.param dmv=0 dmi=0 cmv=0 cmi=0 noisy=0

* every copy is broken at its outputs with the sense pins on the load side, so that both
* the differential and the common-mode loop open at the same place

vsupply vdd 0 {vdd}
* the tia copies run from their own supply so that iq_ma reads the unity-feedback copy alone
vtia vddtia 0 {vdd}
vreference vcm 0 {0.3*vdd}

* unity feedback, with the noise source in series with inp
iloadu 0 ibnloadu 50u
itailu ibptailu 0 50u
ioutu ibpoutu 0 50u
xampu inpu innu apu anu bpu bnu vcm ibnloadu ibptailu ibpoutu vdd 0 opamp
vzpu bpu apu dc 0 ac {0.5*(dmv+cmv)}
vznu bnu anu dc 0 ac {0.5*(dmv+cmv)} {180*dmv}
izpu 0 bpu dc 0 ac {0.5*(dmi+cmi)}
iznu 0 bnu dc 0 ac {0.5*(dmi+cmi)} {180*dmi}
vnoise inpu bnu dc 0 ac {noisy}
vunity innu bpu dc 0
cloadpu bpu 0 2p
rloadpu bpu 0 10k
cloadnu bnu 0 2p
rloadnu bnu 0 10k

* lo stopped: 1 kohm of switch into the gm output, 1 kohm || 300 fF
iloads 0 ibnloads 50u
itails ibptails 0 50u
iouts ibpouts 0 50u
xamps inps inns aps ans bps bns vcm ibnloads ibptails ibpouts vddtia 0 opamp
xfeedbacks inps inns bps bns 0 feedback
vzps bps aps dc 0 ac {0.5*(dmv+cmv)}
vzns bns ans dc 0 ac {0.5*(dmv+cmv)} {180*dmv}
izps 0 bps dc 0 ac {0.5*(dmi+cmi)}
izns 0 bns dc 0 ac {0.5*(dmi+cmi)} {180*dmi}
rswitchps inps gmps 1k
rswitchns inns gmns 1k
rgmps gmps vcm 1k
rgmns gmns vcm 1k
cgmps gmps 0 300f
cgmns gmns 0 300f
cloadps bps 0 2p
rloadps bps 0 10k
cloadns bns 0 2p
rloadns bns 0 10k

* lo stopped, inputs open apart from the feedback
iloado 0 ibnloado 50u
itailo ibptailo 0 50u
iouto ibpouto 0 50u
xampo inpo inno apo ano bpo bno vcm ibnloado ibptailo ibpouto vddtia 0 opamp
xfeedbacko inpo inno bpo bno 0 feedback
vzpo bpo apo dc 0 ac {0.5*(dmv+cmv)}
vzno bno ano dc 0 ac {0.5*(dmv+cmv)} {180*dmv}
izpo 0 bpo dc 0 ac {0.5*(dmi+cmi)}
izno 0 bno dc 0 ac {0.5*(dmi+cmi)} {180*dmi}
cloadpo bpo 0 2p
rloadpo bpo 0 10k
cloadno bno 0 2p
rloadno bno 0 10k

* one lo phase held on: 30 ohm of switch into the gm output
iloadh 0 ibnloadh 50u
itailh ibptailh 0 50u
iouth ibpouth 0 50u
xamph inph innh aph anh bph bnh vcm ibnloadh ibptailh ibpouth vddtia 0 opamp
xfeedbackh inph innh bph bnh 0 feedback
vzph bph aph dc 0 ac {0.5*(dmv+cmv)}
vznh bnh anh dc 0 ac {0.5*(dmv+cmv)} {180*dmv}
izph 0 bph dc 0 ac {0.5*(dmi+cmi)}
iznh 0 bnh dc 0 ac {0.5*(dmi+cmi)} {180*dmi}
rswitchph inph gmph 30
rswitchnh innh gmnh 30
rgmph gmph vcm 1k
rgmnh gmnh vcm 1k
cgmph gmph 0 300f
cgmnh gmnh 0 300f
cloadph bph 0 2p
rloadph bph 0 10k
cloadnh bnh 0 2p
rloadnh bnh 0 10k

.control
op
let iq_ma = -i(vsupply)*1e3
let vout_cm = (v(apu)+v(anu))/2
print iq_ma vout_cm

* middlebrook double injection at the outputs, differential then common mode
alterparam dmv=1
reset
ac dec 40 1e4 1e10
alterparam dmv=0
alterparam dmi=1
reset
ac dec 40 1e4 1e10
alterparam dmi=0
alterparam cmv=1
reset
ac dec 40 1e4 1e10
alterparam cmv=0
alterparam cmi=1
reset
ac dec 40 1e4 1e10
alterparam cmi=0

foreach copy u s o h
  let tv = -(ac1.v(ap$copy)-ac1.v(an$copy))/(ac1.v(bp$copy)-ac1.v(bn$copy))
  let ia = ac2.i(vzp$copy)-ac2.i(vzn$copy)
  let ti = ia/(1-ia)
  let t = (tv*ti-1)/(tv+ti+2)
  let dbdm_$copy = db(t)
  let phdm_$copy = 180/pi*cph(t)
  let tv = -(ac3.v(ap$copy)+ac3.v(an$copy))/(ac3.v(bp$copy)+ac3.v(bn$copy))
  let ia = ac4.i(vzp$copy)+ac4.i(vzn$copy)
  let ti = ia/(1-ia)
  let t = (tv*ti-1)/(tv+ti+2)
  let dbcm_$copy = db(t)
  let phcm_$copy = 180/pi*cph(t)
end

* gbw from the unity-feedback loop gain at 10 MHz, on its -20 dB/decade slope
meas ac gain10m find dbdm_u at=1e7
let gbw_mhz = 10*10^(gain10m/20)

foreach copy s o h
  meas ac phase_dm_$copy find phdm_$copy when dbdm_$copy=0 fall=1
  meas ac phase_cm_$copy find phcm_$copy when dbcm_$copy=0 fall=1
end
let pm_dm_deg = 180+min(phase_dm_s, min(phase_dm_o, phase_dm_h))
let pm_cm_deg = 180+min(phase_cm_s, min(phase_cm_o, phase_cm_h))
print gbw_mhz pm_dm_deg pm_cm_deg

* gain margins at every -180 degree crossing of the phase, the lowest of the three copies
foreach loop dm cm
  let margin = 1000
  foreach copy s o h
    let ldb = db{$loop}_$copy
    let phase = ph{$loop}_$copy
    let turns = floor((phase + 180)/360)
    let points = length(turns) - 1
    let k = 0
    while k lt points
      if turns[k] ne turns[k+1]
        let share = (360*max(turns[k], turns[k+1]) - 180 - phase[k])/(phase[k+1] - phase[k])
        let crossing = -(ldb[k] + share*(ldb[k+1] - ldb[k]))
        if crossing lt margin
          let margin = crossing
        end
      end
      let k = k + 1
    end
  end
  if margin lt 1000
    echo "gm_{$loop}_db = $&margin"
  else
    echo "no -180 degree crossing of the $loop loop phase in the sweep, gm_{$loop}_db not printed"
  end
end

* input-referred noise of the unity-feedback copy; the 1/f corner assumes a 1/f slope
alterparam noisy=1
reset
noise v(bpu,bnu) vnoise lin 2 1e5 5e6
setplot previous
let vn_100k_nv = inoise_spectrum[0]*1e9
let vn_white_nv = inoise_spectrum[1]*1e9
let fc_khz = 100*(vn_100k_nv^2-vn_white_nv^2)/vn_white_nv^2
print vn_white_nv vn_100k_nv fc_khz
.endc

.end
