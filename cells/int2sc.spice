.subckt int2sc x1p x1n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb gp gn outp outn cmfb vcmb vdda vss

* x1p branch, its top plate feeds the opposite amplifier input
* 1u/3u gates, 0.25 pf settles in a few ns
xnsmpp x1p p1 botp vss sg13_hv_nmos w=1u l=0.45u ng=1
xpsmpp x1p p1b botp vdda sg13_hv_pmos w=3u l=0.45u ng=1
xnrstp vcm p2 botp vss sg13_hv_nmos w=1u l=0.45u ng=1
xprstp vcm p2b botp vdda sg13_hv_pmos w=3u l=0.45u ng=1
* cs2
xcsp topp botp cap_cmim w=12.86u l=12.86u
xntcmp topp p1e vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xptcmp topp p1eb vcm vdda sg13_hv_pmos w=3u l=0.45u ng=1
xntintp topp p2e gn vss sg13_hv_nmos w=1u l=0.45u ng=1
xptintp topp p2eb gn vdda sg13_hv_pmos w=3u l=0.45u ng=1
* ci2 for c2 = 1/2
xcip gn outp cap_cmim w=18.20u l=18.20u

* x1n branch, its top plate feeds the opposite amplifier input
xnsmpn x1n p1 botn vss sg13_hv_nmos w=1u l=0.45u ng=1
xpsmpn x1n p1b botn vdda sg13_hv_pmos w=3u l=0.45u ng=1
xnrstn vcm p2 botn vss sg13_hv_nmos w=1u l=0.45u ng=1
xprstn vcm p2b botn vdda sg13_hv_pmos w=3u l=0.45u ng=1
* cs2
xcsn topn botn cap_cmim w=12.86u l=12.86u
xntcmn topn p1e vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xptcmn topn p1eb vcm vdda sg13_hv_pmos w=3u l=0.45u ng=1
xntintn topn p2e gp vss sg13_hv_nmos w=1u l=0.45u ng=1
xptintn topn p2eb gp vdda sg13_hv_pmos w=3u l=0.45u ng=1
* ci2 for c2 = 1/2
xcin gp outn cap_cmim w=18.20u l=18.20u

* switched-capacitor common-mode feedback, 0.1 pf units
* 1u/3u gates stay under 4 kohm at slow_cold
xccmap cmapr cmapl cap_cmim w=8.11u l=8.11u
xncmapo outp p1 cmapl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapo outp p1b cmapl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmapf cmapr p1 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapf cmapr p1b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmapv vcm p2 cmapl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapv vcm p2b cmapl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmapb cmapr p2 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmapb cmapr p2b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xccman cmanr cmanl cap_cmim w=8.11u l=8.11u
xncmano outn p1 cmanl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmano outn p1b cmanl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmanf cmanr p1 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmanf cmanr p1b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmanv vcm p2 cmanl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmanv vcm p2b cmanl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmanb cmanr p2 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmanb cmanr p2b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xccmbp cmbpr cmbpl cap_cmim w=8.11u l=8.11u
xncmbpo outp p2 cmbpl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpo outp p2b cmbpl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbpf cmbpr p2 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpf cmbpr p2b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbpv vcm p1 cmbpl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpv vcm p1b cmbpl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbpb cmbpr p1 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbpb cmbpr p1b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xccmbn cmbnr cmbnl cap_cmim w=8.11u l=8.11u
xncmbno outn p2 cmbnl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbno outn p2b cmbnl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbnf cmbnr p2 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbnf cmbnr p2b cmfb vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbnv vcm p1 cmbnl vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbnv vcm p1b cmbnl vdda sg13_hv_pmos w=3u l=0.45u ng=1
xncmbnb cmbnr p1 vcmb vss sg13_hv_nmos w=1u l=0.45u ng=1
xpcmbnb cmbnr p1b vcmb vdda sg13_hv_pmos w=3u l=0.45u ng=1

* estimated wiring
cwgp gp vss 3f
cwgn gn vss 3f
cwtopp topp vss 3f
cwtopn topn vss 3f
cwcmfb cmfb vss 3f
.ends
