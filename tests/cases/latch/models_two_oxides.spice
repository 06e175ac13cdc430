* two bins of a test nfet that disagree on the oxide
.subckt nfet_test d g s b
Mnfet_test d g s b test_model l = {l} w = {w}
.ends nfet_test

.model test_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 1E-6 wmin = 1E-7
+ wmax = 1E-5 toxe = 4E-9

.model test_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 1E-5 wmin = 1E-7
+ wmax = 1E-5 toxe = 4.2E-9
