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
* Unit k goes to mirn once t5..t3 reach k. Its two paths are series and parallel
* switches on the code lines, so no decoder is needed. A pmos switch conducts
* while its gate is low, so a gate on tNb passes for bit N set and one on tN for
* bit N clear.
xpm1 m1 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp1a a1 t3 m1 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp1b b1 t4 a1 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp1c mirp t5 b1 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn1a mirn t3b m1 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn1b mirn t4b m1 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn1c mirn t5b m1 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm2 m2 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp2a a2 t4 m2 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp2b mirp t5 a2 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn2a mirn t4b m2 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn2b mirn t5b m2 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm3 m3 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp3a a3 t5 m3 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp3b mirp t4 a3 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp3c mirp t3 a3 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn3a mirn t5b m3 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn3b b3 t4b m3 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn3c mirn t3b b3 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm4 m4 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp4 mirp t5 m4 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn4 mirn t5b m4 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm5 m5 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp5a mirp t5 m5 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp5b a5 t4 m5 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp5c mirp t3 a5 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn5a b5 t5b m5 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn5b mirn t4b b5 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn5c mirn t3b b5 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm6 m6 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp6a mirp t5 m6 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp6b mirp t4 m6 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn6a a6 t5b m6 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn6b mirn t4b a6 vdda sg13_hv_pmos w=0.6u l=0.5u
xpm7 m7 iref vdda vdda sg13_hv_pmos w=4u l=60u ng=8
xmp7a mirp t5 m7 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp7b mirp t4 m7 vdda sg13_hv_pmos w=0.6u l=0.5u
xmp7c mirp t3 m7 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn7a a7 t5b m7 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn7b b7 t4b a7 vdda sg13_hv_pmos w=0.6u l=0.5u
xmn7c mirn t3b b7 vdda sg13_hv_pmos w=0.6u l=0.5u

* one unit always into mirp, so code 32 is balanced
xpx dx iref vdda vdda sg13_hv_pmos w=0.5u l=60u ng=1
xsx mirp vss dx vdda sg13_hv_pmos w=0.6u l=0.5u

* common-mode return, half of full scale from each side
* each sink is one device of four fingers, mismatched as four units
xpr nd iref vdda vdda sg13_hv_pmos w=8u l=60u ng=16
xnd nd nd vss vss sg13_hv_nmos w=2u l=20u ng=2
xkp mirp nd vss vss sg13_hv_nmos w=4u l=20u ng=4
xkn mirn nd vss vss sg13_hv_nmos w=4u l=20u ng=4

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
