* case of tests/iip3sweep.test: a card with no cubic term
.model lna_fit lna_model a1=0.04 rin=70
