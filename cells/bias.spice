.subckt bias ib1 ib2 ibt vcasc vdda vss

* beta-multiplier core
* pmos pair at 0.13 uA per square, the ota input pair density, so gm tracks 1/r
xp1 pg pg vdda vdda sg13_hv_pmos w=15u l=4u ng=3
xp2a ng pg rs rs sg13_hv_pmos w=15u l=4u ng=3
xp2b ng pg rs rs sg13_hv_pmos w=15u l=4u ng=3
xp2c ng pg rs rs sg13_hv_pmos w=15u l=4u ng=3
xp2d ng pg rs rs sg13_hv_pmos w=15u l=4u ng=3
* 163 kohm sets 0.5 uA per branch at gm/id 15
xr1 vdda rs vss rppd w=0.5u l=39u b=7
* long nmos for output match, 0.25 uA per device
xn1a pg ng vss vss sg13_hv_nmos w=0.5u l=20u
xn1b pg ng vss vss sg13_hv_nmos w=0.5u l=20u
xn2a ng ng vss vss sg13_hv_nmos w=0.5u l=20u
xn2b ng ng vss vss sg13_hv_nmos w=0.5u l=20u
* wire load estimate
cpg pg vss 5f
cng ng vss 5f

* start-up
* 600 um of pull-up keeps its standing current near 50 nA
xs1a sua vss vdda vdda sg13_hv_pmos w=0.3u l=150u
xs1b sub vss sua vdda sg13_hv_pmos w=0.3u l=150u
xs1c suc vss sub vdda sg13_hv_pmos w=0.3u l=150u
xs1d su vss suc vdda sg13_hv_pmos w=0.3u l=150u
xs2 su ng vss vss sg13_hv_nmos w=2u l=1u
xs3 pg su vss vss sg13_hv_nmos w=0.3u l=2u

* cascode gate, two stacked nmos diodes
xp3 vcasc pg vdda vdda sg13_hv_pmos w=15u l=4u ng=3
xn3b vcasc vcasc vd vss sg13_hv_nmos w=0.5u l=4u
xn3c vd vd vss vss sg13_hv_nmos w=0.5u l=4u

* outputs
xo1a c1 ng vss vss sg13_hv_nmos w=0.5u l=20u
xo1b c1 ng vss vss sg13_hv_nmos w=0.5u l=20u
xo1c c1 ng vss vss sg13_hv_nmos w=0.5u l=20u
xo1d c1 ng vss vss sg13_hv_nmos w=0.5u l=20u
xc1 ib1 vcasc c1 vss sg13_hv_nmos w=2u l=1u
xo2a c2 ng vss vss sg13_hv_nmos w=0.5u l=20u
xo2b c2 ng vss vss sg13_hv_nmos w=0.5u l=20u
xo2c c2 ng vss vss sg13_hv_nmos w=0.5u l=20u
xo2d c2 ng vss vss sg13_hv_nmos w=0.5u l=20u
xc2 ib2 vcasc c2 vss sg13_hv_nmos w=2u l=1u
xot ct ng vss vss sg13_hv_nmos w=0.5u l=20u
xct ibt vcasc ct vss sg13_hv_nmos w=1u l=1u

.ends bias
