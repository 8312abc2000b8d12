.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk vdda vss

* input buffer
xi0n ckb clk vss vss sg13_hv_nmos w=0.5u l=0.45u
xi0p ckb clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xi1n ck ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xi1p ck ckb vdda vdda sg13_hv_pmos w=1u l=0.45u

* phase 1 enable, waits for p2 to fall
xf2n f2 p2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xf2p f2 p2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xa1n1 a1 ck na1 vss sg13_hv_nmos w=0.5u l=0.45u
xa1n2 na1 f2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xa1p1 a1 ck vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xa1p2 a1 f2 vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* phase 1 gap delay
* long l and a mim load set most of the non-overlap gap
xg1an g1 a1 vss vss sg13_hv_nmos w=0.5u l=5.5u
xg1ap g1 a1 vdda vdda sg13_hv_pmos w=1u l=5.5u
xcg1 g1 vss cap_cmim w=5u l=5u
xs1n s1 g1 vss vss sg13_hv_nmos w=0.5u l=5.5u
xs1p s1 g1 vdda vdda sg13_hv_pmos w=1u l=5.5u
xcs1 s1 vss cap_cmim w=5u l=5u

* phase 1 falling-edge delay, p1 falls this long after p1e
xh1n h1 s1 vss vss sg13_hv_nmos w=0.5u l=3u
xh1p h1 s1 vdda vdda sg13_hv_pmos w=1u l=3u
xch1 h1 vss cap_cmim w=5u l=5u
xd1n sd1 h1 vss vss sg13_hv_nmos w=0.5u l=3u
xd1p sd1 h1 vdda vdda sg13_hv_pmos w=1u l=3u
xcd1 sd1 vss cap_cmim w=5u l=5u

* p1e and p1eb drivers, about 60 ff each
xe1an e1a s1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xe1ap e1a s1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xe1bn e1b e1a vss vss sg13_hv_nmos w=0.5u l=0.45u
xe1bp e1b e1a vdda vdda sg13_hv_pmos w=1u l=0.45u
xp1en p1e e1b vss vss sg13_hv_nmos w=1u l=0.45u
xp1ep p1e e1b vdda vdda sg13_hv_pmos w=2u l=0.45u
xp1ebn p1eb e1a vss vss sg13_hv_nmos w=1u l=0.45u
xp1ebp p1eb e1a vdda vdda sg13_hv_pmos w=2u l=0.45u

* p1 rises with p1e and falls after the falling-edge delay
xu1n1 u1 s1 nu1 vss sg13_hv_nmos w=1u l=0.45u
xu1n2 nu1 sd1 vss vss sg13_hv_nmos w=1u l=0.45u
xu1p1 u1 s1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xu1p2 u1 sd1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xub1n ub1 u1 vss vss sg13_hv_nmos w=1u l=0.45u
xub1p ub1 u1 vdda vdda sg13_hv_pmos w=2u l=0.45u

* p1 and p1b drivers, about 200 ff each
xp1n p1 ub1 vss vss sg13_hv_nmos w=3u l=0.45u
xp1p p1 ub1 vdda vdda sg13_hv_pmos w=6u l=0.45u
xp1bn p1b u1 vss vss sg13_hv_nmos w=3u l=0.45u
xp1bp p1b u1 vdda vdda sg13_hv_pmos w=6u l=0.45u

* phase 2 enable, waits for p1 to fall
xf1n f1 p1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xf1p f1 p1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xa2n1 a2 ckb na2 vss sg13_hv_nmos w=0.5u l=0.45u
xa2n2 na2 f1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xa2p1 a2 ckb vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xa2p2 a2 f1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* phase 2 gap delay
xg2an g2 a2 vss vss sg13_hv_nmos w=0.5u l=5.5u
xg2ap g2 a2 vdda vdda sg13_hv_pmos w=1u l=5.5u
xcg2 g2 vss cap_cmim w=5u l=5u
xs2n s2 g2 vss vss sg13_hv_nmos w=0.5u l=5.5u
xs2p s2 g2 vdda vdda sg13_hv_pmos w=1u l=5.5u
xcs2 s2 vss cap_cmim w=5u l=5u

* phase 2 falling-edge delay
xh2n h2 s2 vss vss sg13_hv_nmos w=0.5u l=3u
xh2p h2 s2 vdda vdda sg13_hv_pmos w=1u l=3u
xch2 h2 vss cap_cmim w=5u l=5u
xd2n sd2 h2 vss vss sg13_hv_nmos w=0.5u l=3u
xd2p sd2 h2 vdda vdda sg13_hv_pmos w=1u l=3u
xcd2 sd2 vss cap_cmim w=5u l=5u

* p2e and p2eb drivers
xe2an e2a s2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xe2ap e2a s2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xe2bn e2b e2a vss vss sg13_hv_nmos w=0.5u l=0.45u
xe2bp e2b e2a vdda vdda sg13_hv_pmos w=1u l=0.45u
xp2en p2e e2b vss vss sg13_hv_nmos w=1u l=0.45u
xp2ep p2e e2b vdda vdda sg13_hv_pmos w=2u l=0.45u
xp2ebn p2eb e2a vss vss sg13_hv_nmos w=1u l=0.45u
xp2ebp p2eb e2a vdda vdda sg13_hv_pmos w=2u l=0.45u

* p2 rises with p2e and falls after the falling-edge delay
xu2n1 u2 s2 nu2 vss sg13_hv_nmos w=1u l=0.45u
xu2n2 nu2 sd2 vss vss sg13_hv_nmos w=1u l=0.45u
xu2p1 u2 s2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xu2p2 u2 sd2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xub2n ub2 u2 vss vss sg13_hv_nmos w=1u l=0.45u
xub2p ub2 u2 vdda vdda sg13_hv_pmos w=2u l=0.45u

* p2 and p2b drivers
xp2n p2 ub2 vss vss sg13_hv_nmos w=3u l=0.45u
xp2p p2 ub2 vdda vdda sg13_hv_pmos w=6u l=0.45u
xp2bn p2b u2 vss vss sg13_hv_nmos w=3u l=0.45u
xp2bp p2b u2 vdda vdda sg13_hv_pmos w=6u l=0.45u

* comparator strobe, high from the fall of p1e until p2 has fallen
* the decision gates the reference switches, so it must not reset while p2 is high
* the reset waits for the phase 1 enable, three gates after p2 crosses mid-rail
xr1n a1b a1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xr1p a1b a1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xc0n1 c0 p1e vss vss sg13_hv_nmos w=0.5u l=0.45u
xc0n2 c0 a1b vss vss sg13_hv_nmos w=0.5u l=0.45u
xc0p1 c0 p1e nc0 vdda sg13_hv_pmos w=1u l=0.45u
xc0p2 nc0 a1b vdda vdda sg13_hv_pmos w=1u l=0.45u
xc1n c1 c0 vss vss sg13_hv_nmos w=0.5u l=0.45u
xc1p c1 c0 vdda vdda sg13_hv_pmos w=1u l=0.45u
xcmpn cmpclk c1 vss vss sg13_hv_nmos w=1u l=0.45u
xcmpp cmpclk c1 vdda vdda sg13_hv_pmos w=2u l=0.45u
.ends clockgen
