Benches that named devices of the schematic
===========================================

On the extracted core, ``func``, ``iip3`` and ``op`` stopped with "no such
device" and ``nfcheck`` with "lna_core has no rb1". Magic gives every finger
as a device of its own with a new name, and the long bias resistors, drawn as
straight segments in series, come out as several resistors.

``benches/fingers.tcl`` now runs those decks. It finds each device's fingers
by their nets (``tools/coregroups.tcl``), sums currents, transconductances and
capacitances over them and takes voltages and Vdsat from one finger. PSP takes
the lower terminal of an NMOS as its source, so the fingers that Magic gives
with drain and source swapped report the same way round. ``coregroups`` joins
resistors of one model through nodes that nothing else but wiring touches,
and ``nfcheck`` adds the segments of each chain in series.
