.subckt int1sc vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn cal calb gp gn outp outn cmfb vcmb vdda vss

* decision gating of the reference switches
xnap1 spb p2 nap vss sg13_hv_nmos w=1u l=0.45u ng=1
xnap2 nap dp vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpap1 spb p2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xpap2 spb dp vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xnip sp spb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpip sp spb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xnan1 snb p2 nan vss sg13_hv_nmos w=1u l=0.45u ng=1
xnan2 nan dn vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpan1 snb p2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xpan2 snb dn vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xnin sn snb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpin sn snb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1

* vinp branch, its top plate feeds the opposite amplifier input
* gates of 2u/6u stay under 2 kohm at slow_cold from 0.75 to 2.25 v
xninp vinp calb muxp vss sg13_hv_nmos w=2u l=0.45u ng=1
xpinp vinp cal muxp vdda sg13_hv_pmos w=6u l=0.45u ng=1
xncalp vcm cal muxp vss sg13_hv_nmos w=2u l=0.45u ng=1
xpcalp vcm calb muxp vdda sg13_hv_pmos w=6u l=0.45u ng=1
xnsmpp muxp p1 botp vss sg13_hv_nmos w=2u l=0.45u ng=1
xpsmpp muxp p1b botp vdda sg13_hv_pmos w=6u l=0.45u ng=1
xnrhp vrefp sp botp vss sg13_hv_nmos w=2u l=0.45u ng=1
xprhp vrefp spb botp vdda sg13_hv_pmos w=6u l=0.45u ng=1
xnrlp vrefn sn botp vss sg13_hv_nmos w=2u l=0.45u ng=1
xprlp vrefn snb botp vdda sg13_hv_pmos w=6u l=0.45u ng=1
* cs1, kt/c sets 1 pf: five 0.2 pf units of the common array
xcsp1 topp botp cap_cmim w=11.49u l=11.49u
xcsp2 topp botp cap_cmim w=11.49u l=11.49u
xcsp3 topp botp cap_cmim w=11.49u l=11.49u
xcsp4 topp botp cap_cmim w=11.49u l=11.49u
xcsp5 topp botp cap_cmim w=11.49u l=11.49u
xntcmp topp p1e vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
xptcmp topp p1eb vcm vdda sg13_hv_pmos w=6u l=0.45u ng=1
xntintp topp p2e gn vss sg13_hv_nmos w=2u l=0.45u ng=1
xptintp topp p2eb gn vdda sg13_hv_pmos w=6u l=0.45u ng=1
* ci1 for c1 = 1/3: fifteen units
xcip1 gn outp cap_cmim w=11.49u l=11.49u
xcip2 gn outp cap_cmim w=11.49u l=11.49u
xcip3 gn outp cap_cmim w=11.49u l=11.49u
xcip4 gn outp cap_cmim w=11.49u l=11.49u
xcip5 gn outp cap_cmim w=11.49u l=11.49u
xcip6 gn outp cap_cmim w=11.49u l=11.49u
xcip7 gn outp cap_cmim w=11.49u l=11.49u
xcip8 gn outp cap_cmim w=11.49u l=11.49u
xcip9 gn outp cap_cmim w=11.49u l=11.49u
xcip10 gn outp cap_cmim w=11.49u l=11.49u
xcip11 gn outp cap_cmim w=11.49u l=11.49u
xcip12 gn outp cap_cmim w=11.49u l=11.49u
xcip13 gn outp cap_cmim w=11.49u l=11.49u
xcip14 gn outp cap_cmim w=11.49u l=11.49u
xcip15 gn outp cap_cmim w=11.49u l=11.49u

* vinn branch, its top plate feeds the opposite amplifier input
xninn vinn calb muxn vss sg13_hv_nmos w=2u l=0.45u ng=1
xpinn vinn cal muxn vdda sg13_hv_pmos w=6u l=0.45u ng=1
xncaln vcm cal muxn vss sg13_hv_nmos w=2u l=0.45u ng=1
xpcaln vcm calb muxn vdda sg13_hv_pmos w=6u l=0.45u ng=1
xnsmpn muxn p1 botn vss sg13_hv_nmos w=2u l=0.45u ng=1
xpsmpn muxn p1b botn vdda sg13_hv_pmos w=6u l=0.45u ng=1
xnrhn vrefn sp botn vss sg13_hv_nmos w=2u l=0.45u ng=1
xprhn vrefn spb botn vdda sg13_hv_pmos w=6u l=0.45u ng=1
xnrln vrefp sn botn vss sg13_hv_nmos w=2u l=0.45u ng=1
xprln vrefp snb botn vdda sg13_hv_pmos w=6u l=0.45u ng=1
* cs1, kt/c sets 1 pf: five 0.2 pf units of the common array
xcsn1 topn botn cap_cmim w=11.49u l=11.49u
xcsn2 topn botn cap_cmim w=11.49u l=11.49u
xcsn3 topn botn cap_cmim w=11.49u l=11.49u
xcsn4 topn botn cap_cmim w=11.49u l=11.49u
xcsn5 topn botn cap_cmim w=11.49u l=11.49u
xntcmn topn p1e vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
xptcmn topn p1eb vcm vdda sg13_hv_pmos w=6u l=0.45u ng=1
xntintn topn p2e gp vss sg13_hv_nmos w=2u l=0.45u ng=1
xptintn topn p2eb gp vdda sg13_hv_pmos w=6u l=0.45u ng=1
* ci1 for c1 = 1/3: fifteen units
xcin1 gp outn cap_cmim w=11.49u l=11.49u
xcin2 gp outn cap_cmim w=11.49u l=11.49u
xcin3 gp outn cap_cmim w=11.49u l=11.49u
xcin4 gp outn cap_cmim w=11.49u l=11.49u
xcin5 gp outn cap_cmim w=11.49u l=11.49u
xcin6 gp outn cap_cmim w=11.49u l=11.49u
xcin7 gp outn cap_cmim w=11.49u l=11.49u
xcin8 gp outn cap_cmim w=11.49u l=11.49u
xcin9 gp outn cap_cmim w=11.49u l=11.49u
xcin10 gp outn cap_cmim w=11.49u l=11.49u
xcin11 gp outn cap_cmim w=11.49u l=11.49u
xcin12 gp outn cap_cmim w=11.49u l=11.49u
xcin13 gp outn cap_cmim w=11.49u l=11.49u
xcin14 gp outn cap_cmim w=11.49u l=11.49u
xcin15 gp outn cap_cmim w=11.49u l=11.49u

* switched-capacitor common-mode feedback, 0.2 pf units
* 1u/3u gates stay under 4 kohm at slow_cold
xccmap cmapr cmapl cap_cmim w=11.49u l=11.49u
xncmapo outp p1 cmapl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapo outp p1b cmapl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmapf cmapr p1 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapf cmapr p1b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmapv vcm p2 cmapl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapv vcm p2b cmapl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmapb cmapr p2 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapb cmapr p2b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xccman cmanr cmanl cap_cmim w=11.49u l=11.49u
xncmano outn p1 cmanl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmano outn p1b cmanl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmanf cmanr p1 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmanf cmanr p1b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmanv vcm p2 cmanl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmanv vcm p2b cmanl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmanb cmanr p2 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmanb cmanr p2b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xccmbp cmbpr cmbpl cap_cmim w=11.49u l=11.49u
xncmbpo outp p2 cmbpl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpo outp p2b cmbpl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbpf cmbpr p2 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpf cmbpr p2b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbpv vcm p1 cmbpl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpv vcm p1b cmbpl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbpb cmbpr p1 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpb cmbpr p1b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xccmbn cmbnr cmbnl cap_cmim w=11.49u l=11.49u
xncmbno outn p2 cmbnl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbno outn p2b cmbnl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbnf cmbnr p2 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbnf cmbnr p2b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbnv vcm p1 cmbnl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbnv vcm p1b cmbnl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbnb cmbnr p1 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbnb cmbnr p1b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1

.ends
