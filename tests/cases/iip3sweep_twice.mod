* case of tests/iip3sweep.test: two cards
.model lna_fit lna_model a1=0.04 a3=0.05
.model lna_fit lna_model a1=0.04 a3=0.05
