.subckt downshift dp dn out vddd vss

* hv pull-downs driven at vdda level
xpdp na dp vss vss sg13_hv_nmos w=1u l=0.45u
xpdn nb dn vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled pull-ups on vddd
* lv devices keep overdrive at 1.08 v and -40 c, and never see more than vddd
xpua na nb vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xpub nb na vddd vddd sg13_lv_pmos w=0.5u l=0.13u

* output inverter
xoutn out na vss vss sg13_lv_nmos w=0.5u l=0.13u
xoutp out na vddd vddd sg13_lv_pmos w=1u l=0.13u
.ends downshift
