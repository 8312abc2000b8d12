.subckt okemod vinp vinn vrefp vrefn clk cal trim0 trim1 trim2 trim3 trim4 trim5 bs vdda vddd vss

* level shifters on the digital inputs
xupclk clk clka clkab vcasc vdda vddd vss upshift
xupcal cal cala calab vcasc vdda vddd vss upshift
xupt0 trim0 t0 t0b vcasc vdda vddd vss trimshift
xupt1 trim1 t1 t1b vcasc vdda vddd vss trimshift
xupt2 trim2 t2 t2b vcasc vdda vddd vss trimshift
xupt3 trim3 t3 t3b vcasc vdda vddd vss trimshift
xupt4 trim4 t4 t4b vcasc vdda vddd vss trimshift
xupt5 trim5 t5 t5b vcasc vdda vddd vss trimshift

* clocks
xclk clka p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk vdda vss clockgen

* bias and references
xbias ib1 ib2 ibt vcasc vdda vss bias
xvcm vrefp vrefn vcm vss vcmgen
xtref vrefn ibt itrim vdda vss trimref
xtdac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b itrim mirp mirn vdda vss trimdac

* integrator 1
xsc1 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn cala calab g1p g1n x1p x1n cm1 vcmb1 vdda vss int1sc
xota1 g1p g1n x1p x1n cm1 mirp mirn ib1 vcmb1 vdda vss ota1

* integrator 2
xsc2 x1p x1n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb g2p g2n x2p x2n cm2 vcmb2 vdda vss int2sc
xota2 g2p g2n x2p x2n cm2 ib2 vcmb2 vdda vss ota2

* feedforward sum and quantizer
xmux vinp vinn vcm cala calab up un vdda vss calmux
xadd up un x1p x1n x2p x2n vcm p1 p1b p2 p2b yp yn vdda vss adder
xcmp yp yn cmpclk dp dn vdda vss comparator
xdown dp dn bs vddd vss downshift

* estimated pin and wire loads of the undrawn top level
* the clock pin also keeps its edge from meeting only a few ff of lv gate
cwclk clk vss 50f
cwcal cal vss 20f
cwt0 trim0 vss 20f
cwt1 trim1 vss 20f
cwt2 trim2 vss 20f
cwt3 trim3 vss 20f
cwt4 trim4 vss 20f
cwt5 trim5 vss 20f
cwinp vinp vss 50f
cwinn vinn vss 50f
cwbs bs vss 20f

* reference decoupling, 10 pf per rail against the 1 pf sampling kicks
xdrp1 vrefp vss cap_cmim w=57.7u l=57.7u
xdrp2 vrefp vss cap_cmim w=57.7u l=57.7u
xdrn1 vrefn vss cap_cmim w=57.7u l=57.7u
xdrn2 vrefn vss cap_cmim w=57.7u l=57.7u

.ends
