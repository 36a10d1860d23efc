tinsel-iq tia loop margins, i path, differential and common mode, lo stopped and one i lo phase held on

.include circuit/bias.spice
.include circuit/rf_input.spice
.include circuit/core.spice
.include circuit/gm_cmfb.spice
.include circuit/replica.spice
.include circuit/opamp.spice
.include circuit/feedback.spice
.include circuit/level_converter.spice
.include circuit/cml_latch.spice
.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/lo_driver.spice

.param dmv=1 dmi=0 cmv=0 cmi=0

.include bench/demodulator_open.spice

vdd vdd 0 {vdd}

* lo stopped: 2flo static, every gate at the replica bias through its driver
istopped vdd ibiasstopped 50u
rstoppedp rfpstopped 0 100
rstoppedn rfnstopped 0 100
rstoppedlop lo2pstopped 0 50
rstoppedlon lo2nstopped 0 50

* control nets at the control block's reset values: lo_hold, pre_on, mux_div2, mux_div4
xstopped rfpstopped rfnstopped lo2pstopped lo2nstopped ibiasstopped 0 0 vdd 0 outipstopped outinstopped outqpstopped outqnstopped
+ ipstopped instopped vgatestopped loipstopped loinstopped tailstopped tailstopped returnstoppedp returnstoppedn sensestoppedp sensestoppedn lonbiasstopped lopbiasstopped vdd 0 demodulator
xdriveripstopped instopped vgatestopped loipstopped lonbiasstopped lopbiasstopped vdd 0 lo_driver
xdriverinstopped ipstopped vgatestopped loinstopped lonbiasstopped lopbiasstopped vdd 0 lo_driver

* probe pairs at the op-amp outputs: feedback side, then cmfb sense side
vreturnstoppedp returnstoppedp outipstopped dc 0 ac {dmv}
vreturnstoppedn returnstoppedn outinstopped dc 0 ac {-dmv}
ireturnstoppedp 0 returnstoppedp dc 0 ac {dmi}
ireturnstoppedn 0 returnstoppedn dc 0 ac {-dmi}
vsensestoppedp sensestoppedp outipstopped dc 0 ac {cmv}
vsensestoppedn sensestoppedn outinstopped dc 0 ac {cmv}
isensestoppedp 0 sensestoppedp dc 0 ac {cmi}
isensestoppedn 0 sensestoppedn dc 0 ac {cmi}

* output loads
cipstopped outipstopped 0 2p
ripstopped outipstopped 0 10k
cinstopped outinstopped 0 2p
rinstopped outinstopped 0 10k
cqpstopped outqpstopped 0 2p
rqpstopped outqpstopped 0 10k
cqnstopped outqnstopped 0 2p
rqnstopped outqnstopped 0 10k

* one lo phase held on: loip high, loin low, the i drivers replaced by sources
iheld vdd ibiasheld 50u
rheldp rfpheld 0 100
rheldn rfnheld 0 100
rheldlop lo2pheld 0 50
rheldlon lo2nheld 0 50

* control nets at the control block's reset values: lo_hold, pre_on, mux_div2, mux_div4
xheld rfpheld rfnheld lo2pheld lo2nheld ibiasheld 0 0 vdd 0 outipheld outinheld outqpheld outqnheld
+ ipheld inheld vgateheld loipheld loinheld tailheld tailheld returnheldp returnheldn senseheldp senseheldn lonbiasheld lopbiasheld vdd 0 demodulator
bloipheld loipheld 0 v = v(vgateheld) + {vdd/2}
bloinheld loinheld 0 v = v(vgateheld) - {vdd/2}

* probe pairs at the op-amp outputs: feedback side, then cmfb sense side
vreturnheldp returnheldp outipheld dc 0 ac {dmv}
vreturnheldn returnheldn outinheld dc 0 ac {-dmv}
ireturnheldp 0 returnheldp dc 0 ac {dmi}
ireturnheldn 0 returnheldn dc 0 ac {-dmi}
vsenseheldp senseheldp outipheld dc 0 ac {cmv}
vsenseheldn senseheldn outinheld dc 0 ac {cmv}
isenseheldp 0 senseheldp dc 0 ac {cmi}
isenseheldn 0 senseheldn dc 0 ac {cmi}

* output loads
cipheld outipheld 0 2p
ripheld outipheld 0 10k
cinheld outinheld 0 2p
rinheld outinheld 0 10k
cqpheld outqpheld 0 2p
rqpheld outqpheld 0 10k
cqnheld outqnheld 0 2p
rqnheld outqnheld 0 10k

.save v(outipstopped) v(outinstopped) v(returnstoppedp) v(returnstoppedn) v(sensestoppedp) v(sensestoppedn)
.save i(vreturnstoppedp) i(vreturnstoppedn) i(vsensestoppedp) i(vsensestoppedn)
.save v(outipheld) v(outinheld) v(returnheldp) v(returnheldn) v(senseheldp) v(senseheldn)
.save i(vreturnheldp) i(vreturnheldn) i(vsenseheldp) i(vsenseheldn)
.ac dec 20 1k 10g

.control
* differential loop, voltage and current injection
run
let tvstopped = -(v(outipstopped) - v(outinstopped))/(v(returnstoppedp) - v(returnstoppedn))
let tvheld = -(v(outipheld) - v(outinheld))/(v(returnheldp) - v(returnheldn))
alterparam dmv=0
alterparam dmi=1
reset
run
let ixstopped = (i(vreturnstoppedp) - i(vreturnstoppedn))/2
let ixheld = (i(vreturnheldp) - i(vreturnheldn))/2
let tistopped = ixstopped/(1 - ixstopped)
let tiheld = ixheld/(1 - ixheld)
let tdmstopped = (ac1.tvstopped*tistopped - 1)/(ac1.tvstopped + tistopped + 2)
let tdmheld = (ac1.tvheld*tiheld - 1)/(ac1.tvheld + tiheld + 2)

* common-mode loop, voltage and current injection
alterparam dmi=0
alterparam cmv=1
reset
run
let tvstopped = -(v(outipstopped) + v(outinstopped))/(v(sensestoppedp) + v(sensestoppedn))
let tvheld = -(v(outipheld) + v(outinheld))/(v(senseheldp) + v(senseheldn))
alterparam cmv=0
alterparam cmi=1
reset
run
let ixstopped = (i(vsensestoppedp) + i(vsensestoppedn))/2
let ixheld = (i(vsenseheldp) + i(vsenseheldn))/2
let tistopped = ixstopped/(1 - ixstopped)
let tiheld = ixheld/(1 - ixheld)
let tcmstopped = (ac3.tvstopped*tistopped - 1)/(ac3.tvstopped + tistopped + 2)
let tcmheld = (ac3.tvheld*tiheld - 1)/(ac3.tvheld + tiheld + 2)
let tdmstopped = ac2.tdmstopped
let tdmheld = ac2.tdmheld
wrdata tia_loop.txt tdmstopped tdmheld tcmstopped tcmheld

* margins at every unity crossing, the lower of the two states for each loop
foreach loop dm cm
  let pm_deg = 360
  let fc_mhz = 0
  let crossings = 0
  foreach state stopped held
    let lmag = ln(abs(t{$loop}$state))
    let phase = 180/pi*cph(t{$loop}$state)
    let lfreq = ln(real(frequency))
    let points = length(lmag) - 1
    let pm = 360
    let fc = 0
    let k = 0
    while k lt points
      if lmag[k]*lmag[k+1] le 0 and lmag[k] ne lmag[k+1]
        let share = lmag[k]/(lmag[k] - lmag[k+1])
        let crossing = 180 + phase[k] + share*(phase[k+1] - phase[k])
        if crossing lt pm
          let pm = crossing
          let fc = exp(lfreq[k] + share*(lfreq[k+1] - lfreq[k]))/1e6
        end
      end
      let k = k + 1
    end
    if pm lt 360
      echo "pm_{$loop}_{$state}_deg = $&pm"
      echo "fc_{$loop}_{$state}_mhz = $&fc"
      if pm lt pm_deg
        let pm_deg = pm
        let fc_mhz = fc
      end
      let crossings = crossings + 1
    else
      let first = exp(lmag[0])
      let final = exp(lmag[points])
      echo "no unity crossing of the $loop loop gain with the lo $state, its magnitude runs from $&first to $&final"
    end
  end
  if crossings eq 2
    echo "pm_{$loop}_deg = $&pm_deg"
    echo "fc_{$loop}_mhz = $&fc_mhz"
  end
end
* gain margins at every -180 degree crossing of the phase, the lower of the two states for each loop
foreach loop dm cm
  let gm_db = 1000
  let f180_mhz = 0
  let crossings = 0
  foreach state stopped held
    let ldb = db(t{$loop}$state)
    let phase = 180/pi*cph(t{$loop}$state)
    let turns = floor((phase + 180)/360)
    let lfreq = ln(real(frequency))
    let points = length(ldb) - 1
    let margin = 1000
    let f180 = 0
    let k = 0
    while k lt points
      if turns[k] ne turns[k+1]
        let target = 360*max(turns[k], turns[k+1]) - 180
        let share = (target - phase[k])/(phase[k+1] - phase[k])
        let crossing = -(ldb[k] + share*(ldb[k+1] - ldb[k]))
        if crossing lt margin
          let margin = crossing
          let f180 = exp(lfreq[k] + share*(lfreq[k+1] - lfreq[k]))/1e6
        end
      end
      let k = k + 1
    end
    if margin lt 1000
      echo "gm_{$loop}_{$state}_db = $&margin"
      echo "f180_{$loop}_{$state}_mhz = $&f180"
      if margin lt gm_db
        let gm_db = margin
        let f180_mhz = f180
      end
      let crossings = crossings + 1
    else
      echo "no -180 degree crossing of the $loop loop phase with the lo $state in the sweep, so no gain margin for that state"
    end
  end
  if crossings gt 0
    echo "gm_{$loop}_db = $&gm_db"
    echo "f180_{$loop}_mhz = $&f180_mhz"
  else
    echo "no -180 degree crossing of the $loop loop phase in either state, gm_{$loop}_db not printed"
  end
end
.endc
.end
