* cells for the capacitor reader
.subckt int1sc topp botp gn outp vss
X4 topp botp cap_cmim l=11.49u w=11.49u
X9 botp topp cap_cmim w=11.49u l=11.49u
X5 gn outp cap_cmim l=11.49u w=11.49u
Cw0 topp botp 6.7e-15
X0 vss vss cap_cmim l=11.49u w=11.49u
.ends
.subckt adder outp bu1 b11
xcf0p outp bu1 cap_cmim w=5.77u
+ l=5.77u
xcf1p outp b11 cap_cmim w=14.14u l=14.14u
.ends adder
.subckt broken topp botp
xc1 topp botp cap_cmim w=1x l=2u
.ends
