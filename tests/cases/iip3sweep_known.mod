* case of tests/iip3sweep.test: the VA defaults, a1 = 0.04 A/V and a3 = 0.05 A/V^3
.model lna_fit lna_model a1=0.04
+ a3=0.05
