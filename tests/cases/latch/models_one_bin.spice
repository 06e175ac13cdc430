* one bin of a test nfet
.subckt nfet_test d g s b
Mnfet_test d g s b test_model l = {l} w = {w}
.ends nfet_test

.model test_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 1E-5 wmin = 1E-7
+ wmax = 1E-5 toxe = 4E-9
+ cjs = {1E-3*sw_func_nsd_pw_cj} cjsws = 1E-10 cjswgs = 2E-10
