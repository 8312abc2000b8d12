.subckt upshift in out outb vcasc vdda vddd vss

* input inverter on vddd
xinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* lv input pair
* wide so that 1.08 v at -40 c still overpowers the latch
xinn na in vss vss sg13_lv_nmos w=2u l=0.13u
xinbn nb inb vss vss sg13_lv_nmos w=2u l=0.13u

* hv cascodes hold the lv drains near vcasc minus a threshold
xcasa la vcasc na vss sg13_hv_nmos w=2u l=0.45u
xcasb lb vcasc nb vss sg13_hv_nmos w=2u l=0.45u

* pmos latch
* long l limits the current the inputs must overcome
xlata la lb vdda vdda sg13_hv_pmos w=0.5u l=1u
xlatb lb la vdda vdda sg13_hv_pmos w=0.5u l=1u

* output buffers
xbufan out la vss vss sg13_hv_nmos w=1u l=0.45u
xbufap out la vdda vdda sg13_hv_pmos w=2u l=0.45u
xbufbn outb lb vss vss sg13_hv_nmos w=1u l=0.45u
xbufbp outb lb vdda vdda sg13_hv_pmos w=2u l=0.45u
.ends upshift
