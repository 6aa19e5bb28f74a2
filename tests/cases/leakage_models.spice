* Model bins for the tests of the hand check of sleep leakage
.subckt test_pfet d g s b
.model test_pfet_model.1 pmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
+ jss = 2E-5 jsws = 8E-10 njs = 1.25 xtis = 2 tnom = 30 dwc = 0
.model test_pfet_model.2 pmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6
+ jss = 3E-5 jsws = 9E-10 njs = 1.25 xtis = 2 tnom = 30 dwc = 0
.ends
.subckt test_pfet_expression d g s b
.model test_pfet_expression_model.1 pmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 3E-6
+ jss = {2E-5*sw_factor} jsws = 8E-10 njs = 1.25 xtis = 2 tnom = 30 dwc = 0
.ends
.subckt test_pfet_tunnelling d g s b
.model test_pfet_tunnelling_model.1 pmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 3E-6
+ jss = 2E-5 jsws = 8E-10 njs = 1.25 xtis = 2 tnom = 30 dwc = 0 jtss = 1E-7
.ends
