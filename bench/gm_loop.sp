tinsel-iq gm common-mode loop margin, i path, lo stopped and one i lo phase held on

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

.param probev=1 probei=0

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
+ ipstopped instopped vgatestopped loipstopped loinstopped cmfbstopped tailstopped outipstopped outinstopped outipstopped outinstopped lonbiasstopped lopbiasstopped vdd 0 demodulator
xdriveripstopped instopped vgatestopped loipstopped lonbiasstopped lopbiasstopped vdd 0 lo_driver
xdriverinstopped ipstopped vgatestopped loinstopped lonbiasstopped lopbiasstopped vdd 0 lo_driver

* probe from the cmfb output into the tail gate
vprobestopped tailstopped cmfbstopped dc 0 ac {probev}
iprobestopped 0 tailstopped dc 0 ac {probei}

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
+ ipheld inheld vgateheld loipheld loinheld cmfbheld tailheld outipheld outinheld outipheld outinheld lonbiasheld lopbiasheld vdd 0 demodulator
bloipheld loipheld 0 v = v(vgateheld) + {vdd/2}
bloinheld loinheld 0 v = v(vgateheld) - {vdd/2}

* probe from the cmfb output into the tail gate
vprobeheld tailheld cmfbheld dc 0 ac {probev}
iprobeheld 0 tailheld dc 0 ac {probei}

* output loads
cipheld outipheld 0 2p
ripheld outipheld 0 10k
cinheld outinheld 0 2p
rinheld outinheld 0 10k
cqpheld outqpheld 0 2p
rqpheld outqpheld 0 10k
cqnheld outqnheld 0 2p
rqnheld outqnheld 0 10k

.save v(cmfbstopped) v(tailstopped) i(vprobestopped) v(cmfbheld) v(tailheld) i(vprobeheld)
.ac dec 20 1k 10g

.control
* voltage injection
run
let tvstopped = -v(cmfbstopped)/v(tailstopped)
let tvheld = -v(cmfbheld)/v(tailheld)

* current injection, then middlebrook's combination of the two
alterparam probev=0
alterparam probei=1
reset
run
let tistopped = i(vprobestopped)/(1 - i(vprobestopped))
let tiheld = i(vprobeheld)/(1 - i(vprobeheld))
let tstopped = (ac1.tvstopped*tistopped - 1)/(ac1.tvstopped + tistopped + 2)
let theld = (ac1.tvheld*tiheld - 1)/(ac1.tvheld + tiheld + 2)

* margin at every unity crossing, the lower of the two states
let pm_deg = 360
let fc_mhz = 0
let crossings = 0
foreach state stopped held
  let lmag = ln(abs(t$state))
  let phase = 180/pi*cph(t$state)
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
    echo "pm_{$state}_deg = $&pm"
    echo "fc_{$state}_mhz = $&fc"
    if pm lt pm_deg
      let pm_deg = pm
      let fc_mhz = fc
    end
    let crossings = crossings + 1
  else
    let first = exp(lmag[0])
    let final = exp(lmag[points])
    echo "no unity crossing of the loop gain with the lo $state, its magnitude runs from $&first to $&final"
  end
end
if crossings eq 2
  echo "pm_deg = $&pm_deg"
  echo "fc_mhz = $&fc_mhz"
end
.endc
.end
