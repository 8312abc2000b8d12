.include cells/int1sc.spice
.include cells/ota1.spice

.subckt int1 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn cal calb gp gn outp outn cmfb vcmb mirp mirn ibias vdda vss

* the two leaves abut, the joint carries gp gn outp outn cmfb vcmb and the supplies
xsc vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn cal calb gp gn outp outn cmfb vcmb vdda vss int1sc
xota gp gn outp outn cmfb mirp mirn ibias vcmb vdda vss ota1
.ends
