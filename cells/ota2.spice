.subckt ota2 inp inn outp outn cmfb ibias vcmb vdda vss

* bias diode and tail, 0.5u pmos fingers throughout so the ratios hold cold
xmbias ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u ng=4
xmtail tail ibias vdda vdda sg13_hv_pmos w=3.5u l=4u ng=7
* moderate inversion, stage-two offset and noise are shaped by the first integrator
xm1 mirp inp tail tail sg13_hv_pmos w=8u l=1.25u ng=2
xm2 mirn inn tail tail sg13_hv_pmos w=8u l=1.25u ng=2

* bleeders take 71% of each pair current, five fingers against two
xmbref nbl ibias vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xmbdio nbl nbl vss vss sg13_hv_nmos w=1u l=8u ng=2
xmblp mirp nbl vss vss sg13_hv_nmos w=2.5u l=8u ng=5
xmbln mirn nbl vss vss sg13_hv_nmos w=2.5u l=8u ng=5

* mirror diodes, six 0.3u fingers
xmdp mirp mirp vss vss sg13_hv_nmos w=1.8u l=2u ng=6
xmdn mirn mirn vss vss sg13_hv_nmos w=1.8u l=2u ng=6

* pull-down half of each output, two fingers of six
xmnp outp mirp vss vss sg13_hv_nmos w=0.6u l=2u ng=2
xmnn outn mirn vss vss sg13_hv_nmos w=0.6u l=2u ng=2

* common-mode control sinks a third of each output current
xmfp outp cmfb vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xmfn outn cmfb vss vss sg13_hv_nmos w=0.3u l=10u ng=1

* cross mirrors into the pmos diodes, three fingers of six
xmcp pdp mirn vss vss sg13_hv_nmos w=0.9u l=2u ng=3
xmcn pdn mirp vss vss sg13_hv_nmos w=0.9u l=2u ng=3

* pull-up half of each output, 1:1
xmpdp pdp pdp vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1
xmpdn pdn pdn vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1
xmpp outp pdp vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1
xmpn outn pdn vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1

* replica at four times the common-mode device current. channel-length modulation
* in the pull-up path asks more of that device than its nominal third
xmrref vcmb ibias vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xmrep vcmb vcmb vss vss sg13_hv_nmos w=1.2u l=10u ng=4

* estimated wiring
cwmirp mirp vss 3f
cwmirn mirn vss 3f
cwoutp outp vss 5f
cwoutn outn vss 5f
.ends
