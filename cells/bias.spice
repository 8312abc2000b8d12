.subckt bias ib1 ib2 ibt vcasc vdda vss

* beta-multiplier core
* pmos pair at 0.13 uA per square, the ota input pair density, so gm tracks 1/r
xp1 pg pg vdda vdda sg13_hv_pmos w=15u l=4u ng=3
* four times xp1, as twelve fingers
xp2 ng pg rs rs sg13_hv_pmos w=60u l=4u ng=12
* 163 kohm sets 0.5 uA per branch at gm/id 15
xr1 vdda rs vss rppd w=0.5u l=39u b=7
* long nmos for output match, 0.25 uA per finger
xn1 pg ng vss vss sg13_hv_nmos w=1u l=20u ng=2
xn2 ng ng vss vss sg13_hv_nmos w=1u l=20u ng=2
* wire load estimate
cpg pg vss 5f
cng ng vss 5f
csu su vss 5f

* start-up
* The pull-up gate sits on vcasc, which is at ground while the core is off, so
* it pulls hard then and carries only 30 to 300 nA once the core runs. Avoid a
* series chain of very long devices here: its inner nodes have no other path and
* are driven far below ground by channel charge at power-up.
xs1 su vcasc vdda vdda sg13_hv_pmos w=0.3u l=40u
* sinks 40 times the pull-up current once the core runs
xs2 su ng vss vss sg13_hv_nmos w=2u l=1u
xs3 pg su vss vss sg13_hv_nmos w=0.3u l=2u

* cascode gate, pmos diode in its own well over an nmos diode
* The two thresholds and their drifts nearly cancel, which keeps vcasc at 1.62
* to 1.78 v over corners and temperature, inside the 1.6 to 1.8 v that keeps
* the up-shifter lv drains below 1.5 v.
xp3 vcasc pg vdda vdda sg13_hv_pmos w=15u l=4u ng=3
* sizes set the centre of the window, 1.70 v
xd3p vm vm vcasc vcasc sg13_hv_pmos w=1.5u l=6u
xd3n vm vm vss vss sg13_hv_nmos w=1u l=1.2u
* 0.5 pf holds vcasc against the shifter edges
xcv vcasc vss cap_cmim w=18u l=18u

* outputs in 0.25 ua fingers of the core's nmos
* a fifth finger, 1.25 ua, keeps ota1's loop unity gain above 3 mhz with the drawn wiring
xo1 c1 ng vss vss sg13_hv_nmos w=2.5u l=20u ng=5
xc1 ib1 vcasc c1 vss sg13_hv_nmos w=2u l=1u
xo2 c2 ng vss vss sg13_hv_nmos w=2u l=20u ng=4
xc2 ib2 vcasc c2 vss sg13_hv_nmos w=2u l=1u
xot ct ng vss vss sg13_hv_nmos w=0.5u l=20u
xct ibt vcasc ct vss sg13_hv_nmos w=1u l=1u

.ends bias
