.subckt vcmgen vrefp vrefn vcm vss

* two equal 500 kohm halves, 1.5 uA from the reference
xrp vrefp vcm vss rppd w=0.5u l=48u b=19
xrn vcm vrefn vss rppd w=0.5u l=48u b=19

* decoupling against switch charge, 5 pf
xcd vcm vss cap_cmim w=58u l=58u

.ends vcmgen
