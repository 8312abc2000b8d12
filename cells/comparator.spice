.subckt comparator inp inn clk dp dn vdda vss

* strongarm tail and input pair
* small input pair keeps the kickback onto the floating adder node low
xtail tail clk vss vss sg13_hv_nmos w=2u l=0.45u
xinp di1 inp tail vss sg13_hv_nmos w=2u l=0.45u
xinn di2 inn tail vss sg13_hv_nmos w=2u l=0.45u

* regenerative pairs
xlatn1 o1 o2 di1 vss sg13_hv_nmos w=1u l=0.45u
xlatn2 o2 o1 di2 vss sg13_hv_nmos w=1u l=0.45u
xlatp1 o1 o2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xlatp2 o2 o1 vdda vdda sg13_hv_pmos w=1u l=0.45u

* regeneration load, about 100 fF per side
* slows regeneration to a few ns, which the transient step control resolves; a 0.2 ns latch is
* decided by the solver, not by the input, in the whole-modulator runs
xco1 o1 vss cap_cmim w=8u l=8u
xco2 o2 vss cap_cmim w=8u l=8u

* reset to vdda while clk is low
xrst1 o1 clk vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xrst2 o2 clk vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xrst3 di1 clk vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xrst4 di2 clk vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* output inverters
* they load o1 and o2 alike in every latch state, a nand latch on o1 and o2 would add hysteresis
xb1n ob1 o1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xb1p ob1 o1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xb2n ob2 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xb2p ob2 o2 vdda vdda sg13_hv_pmos w=1u l=0.45u

* nor sr latch, ob1 high sets dp
xs1n1 dp ob2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xs1n2 dp dn vss vss sg13_hv_nmos w=0.5u l=0.45u
xs1p1 s1 ob2 vdda vdda sg13_hv_pmos w=1u l=0.45u
xs1p2 dp dn s1 vdda sg13_hv_pmos w=1u l=0.45u
xs2n1 dn ob1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xs2n2 dn dp vss vss sg13_hv_nmos w=0.5u l=0.45u
xs2p1 s2 ob1 vdda vdda sg13_hv_pmos w=1u l=0.45u
xs2p2 dn dp s2 vdda sg13_hv_pmos w=1u l=0.45u

* latch hold load, about 54 fF per side
* with gates alone on dp and dn the solver crossed the latch to its other state in one step while
* nothing drove it (slow_cold runs); the load keeps a held bit held and still settles within a few ns
xcd1 dp vss cap_cmim w=6u l=6u
xcd2 dn vss cap_cmim w=6u l=6u
.ends comparator
