* case of tests/iip3sweep.test: a garbled value
.model lna_fit lna_model a1=0.04
+ a3=0.0.5
