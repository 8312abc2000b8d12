.subckt trimshift in out outb vcasc vdda vddd vss

* input inverter on vddd
xinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* lv input pair
* wide so that 1.08 v at -40 c still overpowers the latch
xinn na in vss vss sg13_lv_nmos w=2u l=0.13u
xinbn nb inb vss vss sg13_lv_nmos w=2u l=0.13u

* hv cascodes hold the lv drains near vcasc minus a threshold
xcasa outb vcasc na vss sg13_hv_nmos w=2u l=0.45u
xcasb out vcasc nb vss sg13_hv_nmos w=2u l=0.45u

* pmos latch, its nodes are the outputs
* The code lines only hold the trim dac's switch gates between code changes, so
* the up-shifter's output buffers are left out here.
xlata outb out vdda vdda sg13_hv_pmos w=0.5u l=1u
xlatb out outb vdda vdda sg13_hv_pmos w=0.5u l=1u
.ends trimshift
