* case of tests/iip3sweep.test: a3 twice that of iip3sweep_known.mod
.model lna_fit lna_model a1=0.04
+ a3=0.1
