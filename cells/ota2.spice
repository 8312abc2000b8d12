.subckt ota2 inp inn outp outn cmfb ibias vcmb vdda vss

* bias diode and tail
xmbias ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmtail tail ibias vdda vdda sg13_hv_pmos w=3.5u l=4u ng=1
* moderate inversion, stage-two offset and noise are shaped by the first integrator
xm1 mirp inp tail tail sg13_hv_pmos w=8u l=1.25u ng=2
xm2 mirn inn tail tail sg13_hv_pmos w=8u l=1.25u ng=2

* bleeders take 75% of each pair current
xmbref nbl ibias vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xmbdio nbl nbl vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmblp mirp nbl vss vss sg13_hv_nmos w=1.3u l=8u ng=1
xmbln mirn nbl vss vss sg13_hv_nmos w=1.3u l=8u ng=1

* mirror diodes
xmdp mirp mirp vss vss sg13_hv_nmos w=0.6u l=2u ng=1
xmdn mirn mirn vss vss sg13_hv_nmos w=0.6u l=2u ng=1

* pull-down half of each output
xmnp outp mirp vss vss sg13_hv_nmos w=0.47u l=4u ng=1
xmnn outn mirn vss vss sg13_hv_nmos w=0.47u l=4u ng=1

* common-mode control sinks a third of each output current
xmfp outp cmfb vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xmfn outn cmfb vss vss sg13_hv_nmos w=0.3u l=10u ng=1

* cross mirrors into the pmos diodes
xmcp pdp mirn vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xmcn pdn mirp vss vss sg13_hv_nmos w=0.3u l=2u ng=1

* pull-up half of each output, diode to output ratio 2/3
xmpdp pdp pdp vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1
xmpdn pdn pdn vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1
xmpp outp pdp vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1
xmpn outn pdn vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1

* replica of the common-mode device at its nominal current
xmrref vcmb ibias vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xmrep vcmb vcmb vss vss sg13_hv_nmos w=0.6u l=10u ng=1

* estimated wiring
cwmirp mirp vss 3f
cwmirn mirn vss 3f
cwoutp outp vss 5f
cwoutn outn vss 5f
.ends
