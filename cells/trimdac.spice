.subckt trimdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b iref mirp mirn vdda vss

* reference diode, 64 units
* unit w 0.5u l 60u: 0.7% current mismatch at 11 nA
xpd iref iref vdda vdda sg13_hv_pmos w=32u l=60u ng=64

* binary lsb cells
xpc0 d0 iref vdda vdda sg13_hv_pmos w=0.5u l=60u ng=1
xsp0 mirp t0 d0 vdda sg13_hv_pmos w=0.6u l=0.5u
xsn0 mirn t0b d0 vdda sg13_hv_pmos w=0.6u l=0.5u
xpc1 d1 iref vdda vdda sg13_hv_pmos w=1u l=60u ng=2
xsp1 mirp t1 d1 vdda sg13_hv_pmos w=0.6u l=0.5u
xsn1 mirn t1b d1 vdda sg13_hv_pmos w=0.6u l=0.5u
xpc2 d2 iref vdda vdda sg13_hv_pmos w=2u l=60u ng=4
xsp2 mirp t2 d2 vdda sg13_hv_pmos w=0.6u l=0.5u
xsn2 mirn t2b d2 vdda sg13_hv_pmos w=0.6u l=0.5u

* unary msb cells, eight units each
xpm1 m1 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp1 mirp e1 m1 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn1 mirn e1b m1 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm2 m2 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp2 mirp e2 m2 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn2 mirn e2b m2 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm3 m3 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp3 mirp e3 m3 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn3 mirn e3b m3 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm4 m4 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp4 mirp t5 m4 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn4 mirn t5b m4 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm5 m5 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp5 mirp e5 m5 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn5 mirn e5b m5 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm6 m6 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp6 mirp e6 m6 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn6 mirn e6b m6 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm7 m7 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp7 mirp e7 m7 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn7 mirn e7b m7 vdda sg13_hv_pmos w=0.6u l=0.5u

* one unit always into mirp, so code 32 is balanced
xpx dx iref vdda vdda sg13_hv_pmos w=0.5u l=60u ng=1
xsx mirp vss dx vdda sg13_hv_pmos w=0.6u l=0.5u

* common-mode return, half of full scale from each side
xpr nd iref vdda vdda sg13_hv_pmos w=8u l=60u ng=16
xnd1 nd nd vss vss sg13_hv_nmos w=1u l=20u
xnd2 nd nd vss vss sg13_hv_nmos w=1u l=20u
xkp1 mirp nd vss vss sg13_hv_nmos w=1u l=20u
xkp2 mirp nd vss vss sg13_hv_nmos w=1u l=20u
xkp3 mirp nd vss vss sg13_hv_nmos w=1u l=20u
xkp4 mirp nd vss vss sg13_hv_nmos w=1u l=20u
xkn1 mirn nd vss vss sg13_hv_nmos w=1u l=20u
xkn2 mirn nd vss vss sg13_hv_nmos w=1u l=20u
xkn3 mirn nd vss vss sg13_hv_nmos w=1u l=20u
xkn4 mirn nd vss vss sg13_hv_nmos w=1u l=20u

* thermometer decode of t5..t3
xg1p0 g1p0 t5 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg1p1 g1p1 t4 g1p0 vdda sg13_hv_pmos w=1u l=0.5u
xg1p2 e1b t3 g1p1 vdda sg13_hv_pmos w=1u l=0.5u
xg1n0 e1b t5 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg1n1 e1b t4 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg1n2 e1b t3 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg2p0 g2p0 t5 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg2p1 e2b t4 g2p0 vdda sg13_hv_pmos w=1u l=0.5u
xg2n0 e2b t5 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg2n1 e2b t4 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg3p0 g3p t4 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg3p1 g3p t3 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg3p2 e3b t5 g3p vdda sg13_hv_pmos w=1u l=0.5u
xg3n0 g3n t3 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg3n1 e3b t4 g3n vss sg13_hv_nmos w=0.6u l=0.5u
xg3n2 e3b t5 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg5p0 g5p t4 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg5p1 e5b t3 g5p vdda sg13_hv_pmos w=1u l=0.5u
xg5p2 e5b t5 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg5n0 g5n t4 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg5n1 g5n t3 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg5n2 e5b t5 g5n vss sg13_hv_nmos w=0.6u l=0.5u
xg6p0 e6b t5 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg6p1 e6b t4 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg6n0 g6n0 t5 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg6n1 e6b t4 g6n0 vss sg13_hv_nmos w=0.6u l=0.5u
xg7p0 e7b t5 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg7p1 e7b t4 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg7p2 e7b t3 vdda vdda sg13_hv_pmos w=1u l=0.5u
xg7n0 g7n0 t5 vss vss sg13_hv_nmos w=0.6u l=0.5u
xg7n1 g7n1 t4 g7n0 vss sg13_hv_nmos w=0.6u l=0.5u
xg7n2 e7b t3 g7n1 vss sg13_hv_nmos w=0.6u l=0.5u
xi1p e1 e1b vdda vdda sg13_hv_pmos w=1u l=0.5u
xi1n e1 e1b vss vss sg13_hv_nmos w=0.6u l=0.5u
xi2p e2 e2b vdda vdda sg13_hv_pmos w=1u l=0.5u
xi2n e2 e2b vss vss sg13_hv_nmos w=0.6u l=0.5u
xi3p e3 e3b vdda vdda sg13_hv_pmos w=1u l=0.5u
xi3n e3 e3b vss vss sg13_hv_nmos w=0.6u l=0.5u
xi5p e5 e5b vdda vdda sg13_hv_pmos w=1u l=0.5u
xi5n e5 e5b vss vss sg13_hv_nmos w=0.6u l=0.5u
xi6p e6 e6b vdda vdda sg13_hv_pmos w=1u l=0.5u
xi6n e6 e6b vss vss sg13_hv_nmos w=0.6u l=0.5u
xi7p e7 e7b vdda vdda sg13_hv_pmos w=1u l=0.5u
xi7n e7 e7b vss vss sg13_hv_nmos w=0.6u l=0.5u

* clamps on the source nodes
* While iref first falls at power-up, the long sources draw their channel charge
* from these small nodes, which would swing to -2.3 v. An nmos with its gate at
* vss holds each node above about -0.4 v and stays off in operation.
* minimum size adds little load to the node
xcld0 vdda vss d0 vss sg13_hv_nmos w=0.3u l=0.45u
xcld1 vdda vss d1 vss sg13_hv_nmos w=0.3u l=0.45u
xcld2 vdda vss d2 vss sg13_hv_nmos w=0.3u l=0.45u
xclm1 vdda vss m1 vss sg13_hv_nmos w=0.3u l=0.45u
xclm2 vdda vss m2 vss sg13_hv_nmos w=0.3u l=0.45u
xclm3 vdda vss m3 vss sg13_hv_nmos w=0.3u l=0.45u
xclm4 vdda vss m4 vss sg13_hv_nmos w=0.3u l=0.45u
xclm5 vdda vss m5 vss sg13_hv_nmos w=0.3u l=0.45u
xclm6 vdda vss m6 vss sg13_hv_nmos w=0.3u l=0.45u
xclm7 vdda vss m7 vss sg13_hv_nmos w=0.3u l=0.45u
xcldx vdda vss dx vss sg13_hv_nmos w=0.3u l=0.45u

* wire load estimate
cref iref vss 20f
cmp mirp vss 10f
cmn mirn vss 10f

.ends trimdac
