* Matched 6 dB resistive T pad behind a 4 nH series inductor, for tests/s2p.test
.subckt noise_pad rfin rfout
lseries rfin a 4n
rinput a mid 16.6139
routput mid rfout 16.6139
rshunt mid 0 66.8588
.ends noise_pad
