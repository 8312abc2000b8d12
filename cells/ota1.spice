.subckt ota1 inp inn outp outn cmfb mirp mirn ibias vcmb vdda vss

* bias diode and tail
xmbias ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmtail tail ibias vdda vdda sg13_hv_pmos w=14u l=4u ng=7
* 40 um2 per side for 1 mv offset sigma and low flicker, moderate inversion
xm1 mirp inp tail tail sg13_hv_pmos w=32u l=1.25u ng=4
xm2 mirn inn tail tail sg13_hv_pmos w=32u l=1.25u ng=4

* bleeders take about 70% of each pair current
xmbref nbl ibias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
* bleeder to reference width ratio 2.46
xmbdio nbl nbl vss vss sg13_hv_nmos w=1.2u l=8u ng=1
xmblp mirp nbl vss vss sg13_hv_nmos w=2.95u l=8u ng=1
xmbln mirn nbl vss vss sg13_hv_nmos w=2.95u l=8u ng=1

* mirror diodes, trim current enters here
xmdp mirp mirp vss vss sg13_hv_nmos w=1.8u l=2u ng=3
xmdn mirn mirn vss vss sg13_hv_nmos w=1.8u l=2u ng=3

* pull-down half of each output
xmnp outp mirp vss vss sg13_hv_nmos w=1.4u l=4u ng=1
xmnn outn mirn vss vss sg13_hv_nmos w=1.4u l=4u ng=1

* common-mode control sinks a third of each output current
xmfp outp cmfb vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmfn outn cmfb vss vss sg13_hv_nmos w=0.5u l=8u ng=1

* cross mirrors into the pmos diodes
xmcp pdp mirn vss vss sg13_hv_nmos w=0.9u l=2u ng=1
xmcn pdn mirp vss vss sg13_hv_nmos w=0.9u l=2u ng=1

* pull-up half of each output, diode and output equal
xmpdp pdp pdp vdda vdda sg13_hv_pmos w=2u l=2u ng=2
xmpdn pdn pdn vdda vdda sg13_hv_pmos w=2u l=2u ng=2
xmpp outp pdp vdda vdda sg13_hv_pmos w=2u l=2u ng=2
xmpn outn pdn vdda vdda sg13_hv_pmos w=2u l=2u ng=2

* replica of the common-mode device at its nominal current
xmrref vcmb ibias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmrep vcmb vcmb vss vss sg13_hv_nmos w=4.2u l=8u ng=4
.ends
