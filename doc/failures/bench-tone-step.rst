Tone gain read from a coarse transient
======================================

The first ``func`` deck ran its start-up and its 2 GHz tone in one transient
with a 10 ns print step, so ngspice's step limit stayed at 10 ns after the tone
started and the peak-to-peak output read 0 V. An earlier try with a 2 ps print
step forced 2 ps steps over the whole 12 us and took almost ten minutes.

A pulse source on a node of its own now sets breakpoints every 25 ps from the
tone's start, so the start-up keeps long steps and the tone gets short ones.
The run takes a few seconds a corner.

The deck's second run, from the operating point with a 1 mV kick, first started
with the supply ramp's 0 V, so it measured an unpowered circuit. The ramp is
now replaced by a flat supply before that run, and the deck prints the supply
and Iref it started from.
