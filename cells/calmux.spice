.subckt calmux vinp vinn vcm cal calb up un vdda vss
* input to the feedforward branch, vcm in test mode
xnpi up calb vinp vss sg13_hv_nmos w=1u l=0.45u ng=1
xppi up cal vinp vdda sg13_hv_pmos w=2u l=0.45u ng=1
xnpc up cal vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xppc up calb vcm vdda sg13_hv_pmos w=2u l=0.45u ng=1
xnni un calb vinn vss sg13_hv_nmos w=1u l=0.45u ng=1
xpni un cal vinn vdda sg13_hv_pmos w=2u l=0.45u ng=1
xnnc un cal vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xpnc un calb vcm vdda sg13_hv_pmos w=2u l=0.45u ng=1
.ends
