.subckt trimref vrefn ibias iout vdda vss

* bias mirror
xpd ibias ibias vdda vdda sg13_hv_pmos w=2u l=8u
xpt tail ibias vdda vdda sg13_hv_pmos w=2u l=8u

* servo amplifier
* narrow long pair lifts the tail to about 2 v for output swing
xpa da vrefn tail tail sg13_hv_pmos w=0.5u l=20u
xpb out s tail tail sg13_hv_pmos w=0.5u l=20u
xna da da vss vss sg13_hv_nmos w=0.5u l=30u
xnb out da vss vss sg13_hv_nmos w=0.5u l=30u
* 150 ff sets the servo crossover near 300 khz
xcc out vss cap_cmim w=10u l=10u

* resistor and cascoded pass device
xnr mc out s vss sg13_hv_nmos w=10u l=1u
xnc iout ibias mc vss sg13_hv_nmos w=2u l=1u
* 1.01 mohm gives 0.74 ua at vrefn 0.75 v, a 0.42 mv step at the modulator input
xrt s vss vss rppd w=0.5u l=47.25u b=40

* wire load estimate
cs s vss 5f
cout out vss 5f

.ends trimref
