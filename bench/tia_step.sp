tinsel-iq tia step response with the lo chain running, stimulus for the tia_step command

* The pm_dm and pm_cm rows of tia_loop take the lower margin of the lo stopped and of one i lo
* phase held on by behavioural sources in place of the i lo drivers, which makes the held state
* a bound. This bench runs the real lo chain at flo with the whole circuit as transistors. The dm
* copy gets a differential current step into the i tia inputs and the cm copy a common-mode one,
* and each copy is the other's reference, so the lo ripple and the start-up drift cancel. The
* command writes tinsel_iq_probed (the top level with bbip and bbin as ports) and sets istep and
* tstep.
vdd vdd 0 {vdd}

* differential step
irefdm vdd ibiasdm 50u
rspdm rfpdm 0 100
rsndm rfndm 0 100
vlopdm lospdm 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vlondm losndm 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rlopdm lospdm lo2pdm 50
rlondm losndm lo2ndm 50
xdm rfpdm rfndm lo2pdm lo2ndm ibiasdm outipdm outindm outqpdm outqndm vdd 0 bbipdm bbindm tinsel_iq_probed
istepdmp 0 bbipdm pulse(0 {istep} {tstep} 100p 100p 1 2)
istepdmn bbindm 0 pulse(0 {istep} {tstep} 100p 100p 1 2)
cipdm outipdm 0 2p
ripdm outipdm 0 10k
cindm outindm 0 2p
rindm outindm 0 10k
cqpdm outqpdm 0 2p
rqpdm outqpdm 0 10k
cqndm outqndm 0 2p
rqndm outqndm 0 10k

* common-mode step
irefcm vdd ibiascm 50u
rspcm rfpcm 0 100
rsncm rfncm 0 100
vlopcm lospcm 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vloncm losncm 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rlopcm lospcm lo2pcm 50
rloncm losncm lo2ncm 50
xcm rfpcm rfncm lo2pcm lo2ncm ibiascm outipcm outincm outqpcm outqncm vdd 0 bbipcm bbincm tinsel_iq_probed
istepcmp 0 bbipcm pulse(0 {istep} {tstep} 100p 100p 1 2)
istepcmn 0 bbincm pulse(0 {istep} {tstep} 100p 100p 1 2)
cipcm outipcm 0 2p
ripcm outipcm 0 10k
cincm outincm 0 2p
rincm outincm 0 10k
cqpcm outqpcm 0 2p
rqpcm outqpcm 0 10k
cqncm outqncm 0 2p
rqncm outqncm 0 10k
.end
