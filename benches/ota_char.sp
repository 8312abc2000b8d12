* device check
vd d 0 1.5
vg g 0 0.7
xn d g 0 0 sg13_hv_nmos w=2u l=2u ng=1
.control
op
print i(vd)
.endc
.end
