.subckt adder up un x1p x1n x2p x2n vcm p1 p1b p2 p2b outp outn vdda vss

* input branch, bottom plates to u, x1, x2 in p1
xup1n bu1 p1 up vss sg13_hv_nmos w=1u l=0.45u
xup1p bu1 p1b up vdda sg13_hv_pmos w=1u l=0.45u
xun1n bu2 p1 un vss sg13_hv_nmos w=1u l=0.45u
xun1p bu2 p1b un vdda sg13_hv_pmos w=1u l=0.45u
xx1p1n b11 p1 x1p vss sg13_hv_nmos w=1u l=0.45u
xx1p1p b11 p1b x1p vdda sg13_hv_pmos w=1u l=0.45u
xx1n1n b12 p1 x1n vss sg13_hv_nmos w=1u l=0.45u
xx1n1p b12 p1b x1n vdda sg13_hv_pmos w=1u l=0.45u
xx2p1n b21 p1 x2p vss sg13_hv_nmos w=1u l=0.45u
xx2p1p b21 p1b x2p vdda sg13_hv_pmos w=1u l=0.45u
xx2n1n b22 p1 x2n vss sg13_hv_nmos w=1u l=0.45u
xx2n1p b22 p1b x2n vdda sg13_hv_pmos w=1u l=0.45u

* bottom plate reset in p2
xru1n bu1 p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xru1p bu1 p2b vcm vdda sg13_hv_pmos w=1u l=0.45u
xru2n bu2 p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xru2p bu2 p2b vcm vdda sg13_hv_pmos w=1u l=0.45u
xr11n b11 p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xr11p b11 p2b vcm vdda sg13_hv_pmos w=1u l=0.45u
xr12n b12 p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xr12p b12 p2b vcm vdda sg13_hv_pmos w=1u l=0.45u
xr21n b21 p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xr21p b21 p2b vcm vdda sg13_hv_pmos w=1u l=0.45u
xr22n b22 p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xr22p b22 p2b vcm vdda sg13_hv_pmos w=1u l=0.45u

* top node reset in p2
* p2 falls a gap ahead of p1, so the top node floats before any bottom plate moves
xrtpn outp p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xrtpp outp p2b vcm vdda sg13_hv_pmos w=1u l=0.45u
xrtnn outn p2 vcm vss sg13_hv_nmos w=1u l=0.45u
xrtnp outn p2b vcm vdda sg13_hv_pmos w=1u l=0.45u

* feedforward capacitors, top plate on the comparator input
* 50 ff is 33.3 um2 and 300 ff is 200 um2 at 1.5 ff/um2
xcf0p outp bu1 cap_cmim w=5.77u l=5.77u
xcf0n outn bu2 cap_cmim w=5.77u l=5.77u
xcf1p outp b11 cap_cmim w=14.14u l=14.14u
xcf1n outn b12 cap_cmim w=14.14u l=14.14u
xcf2p outp b21 cap_cmim w=14.14u l=14.14u
xcf2n outn b22 cap_cmim w=14.14u l=14.14u

* wiring estimate on the top nodes
cwp outp vss 5f
cwn outn vss 5f
.ends adder
